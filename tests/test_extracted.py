"""Drawn leaves in the simulated netlists"""

from trng import extracted

MAGIC = "* The cells of bench b\n* trng_comp, extracted by Magic\n.subckt trng_comp a b\n.ends\n"
SCHEMATIC = "* The cells of bench b\n* trng_thresh\n.subckt trng_thresh a b\n.ends\n.subckt trng_bias a\n.ends\n"


def write(folder, name, text):
    path = folder / name / "tt"
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(text)


def test_extracted_and_schematic_leaves(tmp_path):
    write(tmp_path, "comp", MAGIC)
    write(tmp_path, "thresh", SCHEMATIC)
    runs, schematic = extracted.check(tmp_path)
    assert runs == 2
    assert len(schematic) == 1 and schematic[0].endswith("trng_thresh")
    assert extracted.main(["extracted", str(tmp_path)]) == 1


def test_all_extracted_passes(tmp_path):
    write(tmp_path, "comp", MAGIC)
    assert extracted.main(["extracted", str(tmp_path)]) == 0


def test_header_of_another_leaf_does_not_count(tmp_path):
    write(tmp_path, "comp", "* trng_pump, extracted by Magic\n.subckt trng_comp a\n.ends\n")
    assert extracted.check(tmp_path)[1]


def test_no_runs_fails(tmp_path):
    assert extracted.main(["extracted", str(tmp_path)]) == 1


def test_runs_without_leaves_fail(tmp_path):
    write(tmp_path, "duty", "* The cells\n.subckt trng_ring a\n.ends\n")
    assert extracted.main(["extracted", str(tmp_path)]) == 1
