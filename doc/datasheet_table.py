"""Datasheet figures table

Writes doc/datasheet_figures.rst, the table of every row of the datasheet, from
the spec/values.csv files of one `signoff run` of signoff/trng.toml and of
signoff/trng_crossings.toml (default build/signoff/NAME/spec, as `.ci/run`
leaves them), with the limits of the configurations.

    python3 doc/datasheet_table.py [RUN_NAME]

RUN_NAME names the run in the table's caption (default "the last signoff run").
"""

import csv
import fnmatch
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGET = ROOT / "doc" / "datasheet_figures.rst"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = (("signoff/trng.toml", "build/signoff/trng/spec/values.csv"),
           ("signoff/trng_crossings.toml", "build/signoff/trng_crossings/spec/values.csv"))

# What each bench simulates. signoff labels every row "schematic"; the benches
# that read the oscillator core run its three drawn leaves as Magic extracted
# them, with the bias cell, the ring, the sampler and the controller as
# schematics or RTL (python3 -m trng.extracted checks this in CI).
SOURCE = {
    "period": "extracted core",
    "jitter": "extracted core, .noise estimate",
    "system": "extracted core",
    "system_d10": "extracted core",
    "wakes": "extracted core",
    "idle": "extracted core",
    "power": "extracted core",
    "thresh": "extracted leaves",
    "comp": "extracted leaves",
    "duty": "schematic ring and sampler",
    "model": "model on extracted-core runs",
    "ctrl_tb": "RTL in Icarus",
    "ctrl_flow": "OpenROAD flow, sky130hd",
}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and its includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(include)
    return rows + data.get("spec", [])


def pending_keys(path):
    """The key of every row of a pending list; no file lists nothing."""
    if not path.is_file():
        return []
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip()]


def config_name(config):
    """A configuration's name, which defaults to its file's."""
    return tomllib.loads((ROOT / config).read_text()).get("name", Path(config).stem)


def is_pending(name, row, keys):
    """Whether a key NAME:spec:ROW, with * allowed, lists a row of configuration NAME."""
    return any(fnmatch.fnmatchcase(f"{name}:spec:{row}", key) for key in keys)


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path} is missing: run signoff first")
    with path.open(newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} has no values or unknown columns")
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except ValueError as error:
            raise TableError(f"{path}: {record['row']} at {record['where']} is {record['value']!r}") from error
        values.setdefault(record["row"], []).append((record["where"], value))
    return values


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}" if low != high else f"exactly {number(low)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    raise TableError(f"row {row['name']} has no limit")


def worst(row, entries):
    """The entry nearest its limit, measured in the limit's own terms."""
    low, high = row.get("min"), row.get("max")

    def margin(entry):
        value = entry[1]
        spans = []
        if low is not None:
            spans.append(value - low)
        if high is not None:
            spans.append(high - value)
        return min(spans)

    return min(entries, key=margin)


def typical(entries):
    """The value at tt, or the median of the samples at tt for a sampled row."""
    plain = [value for where, value in entries if where == "tt"]
    if plain:
        return plain[0]
    samples = [value for where, value in entries if where.startswith("tt sample")]
    return statistics.median(samples) if samples else None


def list_row(cells):
    """One row of a list-table."""
    return [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]


def table(config, values_path, caption, pending=PENDING):
    values = read_values(values_path)
    keys = pending_keys(pending)
    listed = config_name(config)
    lines = [caption, "", ".. list-table::", "   :header-rows: 1", ""]
    lines += list_row(["Row", "Limit", "Min", "Typ", "Max", "Unit", "Worst at", "Bench", "Source"])
    seen = set()
    for row in rows_of(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        if name not in values:
            if not is_pending(listed, name, keys):
                raise TableError(f"{values_path} has no value for row {name}")
            lines += list_row([name, limit(row), "not measured", "-", "-", row.get("unit", ""), "-", bench,
                               "listed in signoff/pending"])
            continue
        seen.add(name)
        entries = values[name]
        numbers = [value for _, value in entries]
        if bench not in SOURCE:
            raise TableError(f"bench {bench} of row {name} has no source")
        typ = typical(entries)
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines += list_row([label, limit(row), number(min(numbers)), number(typ) if typ is not None else "-",
                           number(max(numbers)), row.get("unit", ""), worst(row, entries)[0], bench, SOURCE[bench]])
    extra = set(values) - seen
    if extra:
        raise TableError(f"{values_path} has rows that {config} does not list: {sorted(extra)}")
    return lines + [""]


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "the last signoff run"
    out = [".. Generated by doc/datasheet_table.py from the spec/values.csv files of",
           f".. {run}; run `make plots` to write it again.", ""]
    captions = {
        "signoff/trng.toml": f"Rows of ``signoff/trng.toml`` over tt, slow and fast and their mismatch samples ({run}).",
        "signoff/trng_crossings.toml": f"Rows of ``signoff/trng_crossings.toml`` at the crossings where a design once failed ({run}).",
    }
    for config, values_path in CONFIGS:
        out += table(config, ROOT / values_path, captions[config])
    TARGET.write_text("\n".join(out))
    print(f"table: wrote {TARGET}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"table: {error}", file=sys.stderr)
        sys.exit(1)
