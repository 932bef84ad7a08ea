Amplitude loop row too long for its band
========================================

The first arrangement of the amplitude loop drew every capacitor side by side in the device row, as pbias does.
The cell is centred on xmid between the bias generator's port columns (x = 36 um in qcore) and their mirror image, and Mh must stand over the footer leads at x = 173 to 187 um.
The devices before Mh reached 170 um into the cell where Mh had to start at 130 um, so the script stopped with no GDS.
The four capacitors Ci, Ctr, Ctb and Cbk took 67 um of the 280 um row.

They now stand in one stack, Ci on top, with every plate on its own metal4 riser beside the stack.
The stack is 31 um wide and 57 um deep, 10 um deeper than the 45 um resistors.
With the cell widened to 284 um, the middle row now ends about 7 um short of the Q detector group, and qcore passes DRC and LVS (signoff run on signoff/qcore.toml).
