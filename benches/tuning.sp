rumba-quad tuning coverage, every code at three control voltages
* ==============================================================================
* tuning.sp    Steady frequency of each code and vctrl point
* ==============================================================================
* Each point starts from its own enabled operating point with code and vctrl
* held, so the 200 ns loop filter never slews during a measurement. A 10 mV
* seed starts it at the amplitude loop's full current, and the last 10 ns of
* 100 ns are measured, after the loop has brought the amplitude down (at 50 ns
* the frequency still read 0.7 to 1% high). 10 ps steps with KLU, as in
* startup_run.inc.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code      = 0
.param vctrl_set = 0.2
.param seed_q    = 14f
.param seed_w    = 100p

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      {vdd}
vref      vddref  0      {vdd}
iseed     xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(xdut.ip) v(xdut.in) v(vctrl) v(vddref)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.options klu
.control
* A point whose operating point needs ngspice's transient fallback gets 2 ns
* of it instead of the default 10 us, which took 15 minutes at one point of a
* planted fault.
optran 1 1 1 100p 2n 0
op
let vlo  = 0.2
let vmid = v(vddref) / 2
let vhi  = v(vddref) - 0.2
let vtop = v(vddref)
set vlo  = "$&vlo"
set vmid = "$&vmid"
set vhi  = "$&vhi"
set vtop = "$&vtop"
set wr_singlescale
set wr_vecnames

foreach code 0 1 2 3
  foreach point 0 1 2

    * code pins
    alter vb1 dc = 0
    alter vb0 dc = 0
    if $code ge 2
      alter vb1 dc = $vtop
    end
    if $code eq 1
      alter vb0 dc = $vtop
    end
    if $code eq 3
      alter vb0 dc = $vtop
    end

    * control voltage
    if $point eq 0
      alter vvc dc = $vlo
    end
    if $point eq 1
      alter vvc dc = $vmid
    end
    if $point eq 2
      alter vvc dc = $vhi
    end

    tran 10p 100n 0 10p
    wrdata tuning_c{$code}_v{$point}.dat v(xdut.ip) v(xdut.in) v(vctrl)
    destroy all
  end
end
.endc

.end
