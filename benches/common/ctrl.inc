* TRNG controller co-simulation
* Nodes CK_SLOW RING_CTRL RST_N EN RAW DEC0 DEC1 DEC2 DEC3 in,
* EN_CTRL BIT VALID ALARM out, param vdd
* EN_CTRL is the controller's enable of the bias, the core and the ring, and
* EN reaches only the controller.

* Bridge models
* Every bridge and the d_cosim instance default to 1 ns of delay. Set them
* to 1 ps, the smallest d_cosim accepts, so BIT and VALID stay aligned with
* the analog CK_SLOW. Equal input thresholds leave no unknown band, so a slow
* edge never reaches the controller as x.
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p
.model ctrl_vvp d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/trng_ctrl_cosim.vvp"]

* Convert inputs
actrl_in [CK_SLOW RING_CTRL RST_N EN RAW DEC0 DEC1 DEC2 DEC3]
+ [ctrl_clk ctrl_ring ctrl_rst_n ctrl_en ctrl_raw ctrl_dec0 ctrl_dec1 ctrl_dec2 ctrl_dec3] ctrl_adc

* Run the controller
* Vector bits enter most significant first, see rtl/trng_ctrl_cosim.sv.
actrl [ctrl_dec3 ctrl_dec2 ctrl_dec1 ctrl_dec0 ctrl_raw ctrl_en ctrl_rst_n ctrl_ring ctrl_clk]
+ [ctrl_alarm ctrl_valid ctrl_bit ctrl_en_core] ctrl_vvp

* Drive outputs
actrl_out [ctrl_en_core ctrl_bit ctrl_valid ctrl_alarm] [EN_CTRL BIT VALID ALARM] ctrl_dac
