Metal4 spacing between capacitor stack risers
=============================================

The risers of the amplitude loop's capacitor stack were first drawn 0.8 um apart, which leaves the 0.3 um metal4 spacing between two 0.5 um risers.
Where a riser meets its track, its via3 pad is 0.52 um wide, and Magic's DRC on the cell alone found 16 metal4 spacing errors (met4.2) between neighbouring pads.

The risers now stand 0.9 um apart, and the cell and qcore are clean in Magic and KLayout.
