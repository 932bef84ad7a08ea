rumba-quad band-select logic around the macro model
* ==============================================================================
* bandsel_bench.sp    bandsel in Icarus driving the Verilog-A model
* ==============================================================================
* bandsel_bench.py runs this deck once for each case, in the case's own folder.
* case.inc there sets the parameters, the supply and the sources of the
* user's pins, the model card and the model instance (nvco).

.include case.inc

* ------------------------------------------------------------------------------
* Supply and control voltage
* ------------------------------------------------------------------------------
rsup      vsupply   vdd       1
vvctrl    vctrl_src 0         {vdd/2}
rfilter   vctrl_src vctrl     10k
cfilter   vctrl     0         20p

* ------------------------------------------------------------------------------
* User pins through 1 kohm
* ------------------------------------------------------------------------------
rrefclk   refclk_src  refclk  1k
rrst      rst_src     rst_n   1k
rmanual   manual_src  manual  1k
ren       en_src      en      1k
rb1pin    b1_pin_src  b1_pin  1k
rb0pin    b0_pin_src  b0_pin  1k
crefclk   refclk      0       5f
crst      rst_n       0       5f
cmanual   manual      0       5f
cen       en          0       5f
cb1pin    b1_pin      0       5f
cb0pin    b0_pin      0       5f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* out_ip reaches the prescaler inside the co-simulated wrapper.
abridge_in  [refclk rst_n manual en b1_pin b0_pin out_ip]
+           [refclk_d rst_d manual_d en_d b1_pin_d b0_pin_d out_ip_d]  to_logic
acosim      [refclk_d rst_d manual_d en_d b1_pin_d b0_pin_d out_ip_d]
+           [b1_d b0_d en_core_d prun_d done_d pdiv_d]  null  logic
abridge_out [b1_d b0_d en_core_d prun_d done_d pdiv_d]
+           [b1_drv b0_drv en_core_drv prun pdone pdiv]  to_pins

.model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic    d_cosim    (simulation="ivlng" sim_args=["../bandsel_cosim.vvp"] delay=10p)
.model to_pins  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* ------------------------------------------------------------------------------
* Macro pins through 1 kohm
* ------------------------------------------------------------------------------
rb1       b1_drv      b1       1k
rb0       b0_drv      b0       1k
ren_core  en_core_drv en_core  1k
cb1       b1          0        10f
cb0       b0          0        10f
cen_core  en_core     0        10f
cprun     prun        0        5f
cdone     pdone       0        5f
cpdiv     pdiv        0        5f

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
cip       out_ip  0  20f
cqp       out_qp  0  20f
cin       out_in  0  20f
cqn       out_qn  0  20f

.control
pre_osdi ../qvco.osdi
set num_threads=1
tran 1n $&tstop 0 40p
linearize v(refclk) v(rst_n) v(manual) v(en) v(b1_pin) v(b0_pin) v(b1) v(b0) v(en_core) v(prun) v(pdone) v(pdiv)
set wr_singlescale
wrdata bandsel.dat v(refclk) v(rst_n) v(manual) v(en) v(b1_pin) v(b0_pin) v(b1) v(b0) v(en_core) v(prun) v(pdone) v(pdiv)
.endc

.end
