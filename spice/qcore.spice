* ==============================================================================
* qcore.spice    Quadrature core: both cores, tuning, bias, enable
* ==============================================================================
* Tank I is ip-in, tank Q is qp-qn. The source leads spi, sni, spq, snq and the
* footer drains footi, footq leave the core for the coils' secondaries.

.subckt qcore ip in qp qn spi sni spq snq footi footq vctrl b1 b0 en ena vdd vss

* ------------------------------------------------------------------------------
* Cores
* ------------------------------------------------------------------------------
xcorei    ip in spi sni vbias vdd vss     crcore
xcoreq    qp qn spq snq vbias vdd vss     crcore

* ------------------------------------------------------------------------------
* Tuning
* ------------------------------------------------------------------------------
xvari     ip in vctrl vdd vss             varactor
xvarq     qp qn vctrl vdd vss             varactor
xbanki    ip in b1 b0 vdd vss             capbank
xbankq    qp qn b1 b0 vdd vss             capbank

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------
xbias     vbias ena vdd vss               pbias
xamp      ip in qp qn vbias ena vdd vss   amploop
xenable   en ena footi footq vdd vss      enable

.ends qcore
