coupling phase measurement on a known network
* ==============================================================================
* coupling_known.sp    Two one-way R-L paths between the tank sources
* ==============================================================================
* Tank I drives an R-L path into tank Q's short in the same sense, and tank Q
* drives another into tank I's short in the inverted sense, as coil B does.
* Each current lags its drive by atan(wL/R).

* ------------------------------------------------------------------------------
* Tank sources
* ------------------------------------------------------------------------------
vtanki    ip      in      dc 0 ac 0
vtankq    qp      qn      dc 0 ac 0
rrefi     in      0       1meg
rrefq     qn      0       1meg

* ------------------------------------------------------------------------------
* Path A, tank I into tank Q
* ------------------------------------------------------------------------------
ea        xa      qn      ip      in      1
ra        xa      ma      100
la        ma      qp      3.7n

* ------------------------------------------------------------------------------
* Path B, tank Q into tank I, inverted
* ------------------------------------------------------------------------------
eb        xb      in      qn      qp      1
rb        xb      mb      150
lb        mb      ip      8n

.include ../../measure/coupling_phase.inc

.end
