Band-select setup missed after the start wait
=============================================

The first version of the start wait compared the window count (the synchronised count less start_count) with two counts and sent the result through the state machine into the timer.
The subtraction then fed two comparisons, and the routed block missed setup at ss_100C_1v40 with the 5% derate by 1.80 ns on the path from sampled_count through the subtractor into timer[0].
With that comparison registered, the keep path into code[0] still missed by 1.24 ns, against 0.36 ns of slack before the change, because the shared subtractor was now built as a ripple of full adders.

The start flag now compares sampled_count with start_count for inequality, which needs no subtraction, and is registered.
Any new count is enough, because after reset the count first moves on the third pdiv edge.
The routed block then has 0.447 ns of setup slack (slow corner), 0.210 ns of hold slack (fast corner) and no violation.
