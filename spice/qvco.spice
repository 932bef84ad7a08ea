* ==============================================================================
* qvco.spice    rumba-quad macro: core, transformers, buffers, prescaler
* ==============================================================================
* Coil A senses tank I and drives the source leads of core Q. Coil B senses
* tank Q and drives core I with the opposite sense, so Q lags I.

.include coil.spice
.include wireload.spice
.include qcore.spice

.subckt qvco out_ip out_qp out_in out_qn vctrl b1 b0 en vdd vss vddd prun pdiv

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xcore     ip in qp qn spi sni spq snq footi footq vctrl b1 b0 en ena vdd vss  qcore

* ------------------------------------------------------------------------------
* Transformers
* ------------------------------------------------------------------------------
* Dots: coil A on ip, spq and footq; coil B on qp, vdd and sni.
xcoila    ip in spq vdd footq snq         coil
xcoilb    qp qn vdd spi sni footi         coil

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------
xbip      ip out_ip ena vdd vss           buffer
xbqp      qp out_qp ena vdd vss           buffer
xbin      in out_in ena vdd vss           buffer
xbqn      qn out_qn ena vdd vss           buffer

* ------------------------------------------------------------------------------
* Prescaler and dummy loads
* ------------------------------------------------------------------------------
* Each other phase carries a powered-down copy of the prescaler's input gate,
* so the four buffers stay equally loaded.
xdiv      out_ip prun pdiv vddd vss       prescaler
xldqp     out_qp vddd vss                 prescaler_load
xldin     out_in vddd vss                 prescaler_load
xldqn     out_qn vddd vss                 prescaler_load

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
xwla      ip in vss                       wire_coil
xwlb      qp qn vss                       wire_coil
xwbip     ip out_ip vss                   wire_buffer
xwbqp     qp out_qp vss                   wire_buffer
xwbin     in out_in vss                   wire_buffer
xwbqn     qn out_qn vss                   wire_buffer
xwdiv     out_ip out_qp out_in out_qn pdiv vss  wire_prescaler

.ends qvco
