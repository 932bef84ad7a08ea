* ==============================================================================
* startup_stimulus.inc    Enable edge and seed from the disabled state
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The including deck or the row sets code, and the row may set vend (0: vctrl
* 0.2 V, 1: vdd - 0.2 V). The default 0.5 gives exactly vdd/2. The seed is
* 100 uV across tank I, given as charge on about 1.4 pF.
.param vend      = 0.5
.param vctrl_set = {0.2+vend*(vdd-0.4)}
.param seed_q    = 0.14f
.param seed_w    = 100p

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* en rises at 0 s, so the operating point is the disabled state
ven       en_src  0      pwl(0 0 100p {vdd})

* seed charge as en crosses vdd/2
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)
