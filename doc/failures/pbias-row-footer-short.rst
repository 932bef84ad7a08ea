Bias row over the footer columns
================================

The three devices of the starter made pbias's row 27 um longer, so Cd at its east end reached x = 187 um in qcore and covered the metal4 columns of footq and footi.
LVS found the ports footq and vdd shorted, and DRC found metal4 spacing errors along the footi column.

Neighbours in the row now stand 1 um apart instead of 2 um, except two n-well devices side by side, and Cd stands 3 um from the last device.
The row ends at x = 170.2 um, clear of footq's column at 173.5 um, and qcore passes DRC and LVS (signoff run on signoff/qcore.toml).
