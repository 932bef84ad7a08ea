rumba-quad amplitude loop hold while en is low
* ==============================================================================
* amp_hold.sp    Loop settled on driven tanks, then 10 us with en low
* ==============================================================================
* The amplitude loop and pbias run on their own, with vbias loaded by the gate
* networks of two crcore copies. The four tank nodes are driven by 2.5 GHz
* sines in quadrature until en falls at 300 ns, then held at the disabled
* common mode without a sine. measure.amp_hold reads vc.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The common modes are those of tank I in the reenable bench at tt, code 3,
* on the extracted core (0.57 V running, 1.31 V 300 ns after en falls).
.param f_tank    = 2.5g
.param cm_on     = 0.6
.param cm_off    = 1.3
.param r_tank    = 250
.param t_fall    = 300n
.csparam t_stop  = {t_fall+10u}
.csparam t_max   = 1n

* The loop integrates any amplitude error, so a fixed sine would run vc to a
* rail. The tank amplitude is therefore made to follow the core current, as
* in the macro: 0.53 V per mA above 0.51 mA, from the fixed-replica runs of
* the extracted core (the amplitude decision, section 2), through an
* envelope lag of 2 ns, and limited to 1.2 V.
.param amp_gain  = 530
.param i_start   = 0.51m
.param amp_max   = 1.2
.param t_env     = 2n

* ------------------------------------------------------------------------------
* Supply and en
* ------------------------------------------------------------------------------
vsup      vdd     0      {vdd}
ven       en_src  0      pwl(0 0 100p {vdd} {t_fall} {vdd} {t_fall+100p} 0)
ren       en_src  en     1k

* ------------------------------------------------------------------------------
* Tank sources
* ------------------------------------------------------------------------------
* mean current of core I's PMOS, 1 V per A
bcore     0       icore  i = i(vsense)
rcore     icore   0      1
ccore     icore   0      {t_env}

* The sine stops over 5 ns after en falls and the common mode rises as the
* tank's does once the cores are off.
vgate     gate    0      pwl(0 1 {t_fall} 1 {t_fall+5n} 0)
vcm       cm      0      pwl(0 {cm_on} {t_fall} {cm_on} {t_fall+5n} 0.9 {t_fall+20n} 1.05
+                            {t_fall+100n} 1.2 {t_fall+300n} {cm_off})
bamp      amp     0      v = v(gate) * min(amp_max, max(0, amp_gain*(v(icore) - i_start)))
bip       ip_src  0      v = v(cm) + v(amp)/2 * sin(2*pi*f_tank*time)
bin       in_src  0      v = v(cm) - v(amp)/2 * sin(2*pi*f_tank*time)
bqp       qp_src  0      v = v(cm) - v(amp)/2 * cos(2*pi*f_tank*time)
bqn       qn_src  0      v = v(cm) + v(amp)/2 * cos(2*pi*f_tank*time)

* The detector sees each tank node through about the tank's parallel
* resistance per side (coil Q of 10 at 2.5 GHz, 2.99 nH across the tank).
rip       ip_src  ip     {r_tank}
rin       in_src  in     {r_tank}
rqp       qp_src  qp     {r_tank}
rqn       qn_src  qn     {r_tank}

* ------------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------------
* Every instance of the loop and its reference is here, with the enable
* buffer that drives their en in qcore, so a port added to either cell is
* wired in this section only.
.include build/amploop.spice
.include build/pbias.spice
.include build/enable.spice

xamp      ip in qp qn vbias ena vdd 0     amploop
xbias     vbias ena vdd 0                 pbias
xenable   en ena footi footq vdd 0        enable

* ------------------------------------------------------------------------------
* Load on vbias
* ------------------------------------------------------------------------------
* Both cores hang their PMOS gate networks on vbias. Their tank nodes are
* driven from the sources through 10 ohm only, since in the macro the coil
* resonates their capacitance. Their sources return through the footers, as
* in the macro; with them on vss, ngspice stops on a time step too small as
* en rises.
.include build/crcore.spice

rcip      ip_src  cip    10
rcin      in_src  cin    10
rcqp      qp_src  cqp    10
rcqn      qn_src  cqn    10
vsense    vdd     spi    0
xcorei    cip cin spi footi vbias vdd 0   crcore
xcoreq    cqp cqn vdd footq vbias vdd 0   crcore

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(xamp.vc) v(amp)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* A pulse train puts a breakpoint every 40 ps while the tanks oscillate, and
* ngspice restarts at a tenth of the interval after each, so the step there
* stays near 10 ps on average. In the gap only the truncation error and t_max
* bound the step. At tt, vc at the fall and its drift read within 0.2 mV of a
* copy of this deck at fixed 10 ps steps, in 113 s against 177 s (signoff sim,
* schematic cells, both runs side by side).
vtick     tick    0      pulse(0 1 0 40p 40p 40p 160p {(t_fall+10n)/160p})
rtick     tick    0      1k

.options klu
.control
tran 10p $&t_stop 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata amp_hold.dat v(xamp.vc) v(amp)
.endc

.end
