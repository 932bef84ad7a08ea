* The cells of bench model
* qcore, extracted by the project
* qcore
.subckt qcore ip in qp qn spi sni spq snq footi footq vctrl b1 b0 en ena vdd vss
.ends
