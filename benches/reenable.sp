rumba-quad settling at every enable of a burst pattern
* ==============================================================================
* reenable.sp    Enable bursts after 300 and 100 ns off, 1.34 us
* ==============================================================================
* en is high for 400 ns, low 300, high 200, low 100, high 40, low 100 and high
* 200 ns, and every rising edge gets the start-up bench's 100 uV seed. The
* 40 ns burst leaves the amplitude loop part way for the edge after it.
* measure.reenable holds the same schedule. Up to 400 ns the stimulus is the
* start-up bench's, so measure.bias_settle reads the bias rows from the first
* 200 ns of the bias nodes.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* code comes from the row; vend 0.5 gives vctrl = vdd/2, as in the startup deck
.param vend      = 0.5
.param vctrl_set = {0.2+vend*(vdd-0.4)}
.param seed_q    = 0.14f
.param seed_w    = 100p
.param fall1     = 400n
.param rise2     = 700n
.param fall2     = 900n
.param rise3     = 1000n
.param fall3     = 1040n
.param rise4     = 1140n

.include benches/qvco_fixture.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
ven       en_src  0      pwl(0 0 100p {vdd}
+                            {fall1} {vdd} {fall1+100p} 0 {rise2} 0 {rise2+100p} {vdd}
+                            {fall2} {vdd} {fall2+100p} 0 {rise3} 0 {rise3+100p} {vdd}
+                            {fall3} {vdd} {fall3+100p} 0 {rise4} 0 {rise4+100p} {vdd})

* seed charge as en crosses vdd/2 at each rising edge
iseed1    xdut.in xdut.ip pulse(0 {seed_q/seed_w} 50p 10p 10p {seed_w} 1)
iseed2    xdut.in xdut.ip pulse(0 {seed_q/seed_w} {rise2+50p} 10p 10p {seed_w} 1)
iseed3    xdut.in xdut.ip pulse(0 {seed_q/seed_w} {rise3+50p} 10p 10p {seed_w} 1)
iseed4    xdut.in xdut.ip pulse(0 {seed_q/seed_w} {rise4+50p} 10p 10p {seed_w} 1)

* ------------------------------------------------------------------------------
* Save
* ------------------------------------------------------------------------------
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(vsupply) i(vsup) v(vsupplyd) i(vsupd)

* Bias line, PMOS gates, varactor gates and array switch nodes of both tanks.
* qcore is simulated extracted, where Magic flattens its inner nets (xcorei/pg
* becomes xcorei_pg). signoff renames such probes only for a cell placed in the
* deck itself, not inside qvco, so the deck uses the flat names and runs on the
* extracted core only.
.save v(xdut.xcore.vbias)
.save v(xdut.xcore.xcorei_pg) v(xdut.xcore.xcoreq_pg)
.save v(xdut.xcore.xvari_gp) v(xdut.xcore.xvari_gn) v(xdut.xcore.xvarq_gp) v(xdut.xcore.xvarq_gn)
.save v(xdut.xcore.xbanki_sw0p) v(xdut.xcore.xbanki_sw0n) v(xdut.xcore.xbanki_sw1p) v(xdut.xcore.xbanki_sw1n)
.save v(xdut.xcore.xbankq_sw0p) v(xdut.xcore.xbankq_sw0n) v(xdut.xcore.xbankq_sw1p) v(xdut.xcore.xbankq_sw1n)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* 10 ps steps with KLU, as in startup_run.inc
.options klu
.control
tran 10p 1.34u 0 10p
let psup = -v(vsupply) * i(vsup) - v(vsupplyd) * i(vsupd)
set wr_singlescale
set wr_vecnames
wrdata reenable.dat v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) psup
wrdata reenable_bias.dat v(xdut.xcore.vbias) v(xdut.xcore.xcorei_pg) v(xdut.xcore.xcoreq_pg) v(xdut.xcore.xvari_gp) v(xdut.xcore.xvari_gn) v(xdut.xcore.xvarq_gp) v(xdut.xcore.xvarq_gn) v(xdut.xcore.xbanki_sw0p) v(xdut.xcore.xbanki_sw0n) v(xdut.xcore.xbanki_sw1p) v(xdut.xcore.xbanki_sw1n) v(xdut.xcore.xbankq_sw0p) v(xdut.xcore.xbankq_sw0n) v(xdut.xcore.xbankq_sw1p) v(xdut.xcore.xbankq_sw1n)
.endc

.end
