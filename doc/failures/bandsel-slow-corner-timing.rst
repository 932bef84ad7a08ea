Band-select setup missed at the slow corner
===========================================

The first routed bandsel gave -0.23 ns of setup slack at ss_100C_1v40 with the 5% derate.
The flow had repaired its timing without the derate, and two paths stayed short.
The carry chain of the 8-bit prescaler count missed the 5.5 ns pdiv period by about 0.13 ns.
The refclk path ran from the second stage of the Gray synchroniser through the Gray-to-binary decoder (an eight-deep XOR chain), the window subtraction and the compare with TARGET - OFFSET into code[0].
At the slow corner each stage of that path costs 0.5 to 1.4 ns, and with the derate given to the flow it still missed by 0.29 ns.

The derate now stands in the flow's constraints, so the flow repairs against the reported figures, with a setup margin of 0.2 ns.
The decoded count is registered before the subtraction.
Both ends of a window read the count through the same register, so the window length is unchanged.
