Amplitude loop thrown off by the enable kick at a re-enable
===========================================================

The loop holds vc while en is low, but the enable kick in pbias still pulls vbias down for about 3 ns at every rising edge of en.
After 20 ns off, the kick drove the tank amplitude to 1.06 V (ss_cold, code 0, vctrl high), the detector took its whole tail current, and vc fell until Mx was off.
The amplitude then dropped to 0.12 V and took until 89.5 ns after the edge to settle, since the detector's tail, a fifth of the replica current, is smallest while the current is at its floor (en_pulse deck, schematic, off_ns = 20).
At ff_hot, code 0, the same case settled in 3.2 ns.

With the kick disabled in a scratch copy, the re-enable settled in 45.6 ns, but the first start at ss_hot, code 3, slowed from 15.7 to 62.1 ns, so the kick stays.
A blanking of the detector's tail for about 15 ns after en rises (RC of about 20 ns from res_high_po L = 90 and a 10 x 10 MIM, emptied while en is low) was added, which leaves the first start unchanged (15.6 ns at ss_hot, code 3).
It shortens the re-enable at ss_cold, code 0, to 49.9 ns, with the amplitude dipping to 0.22 V at 40 ns after the edge, and a blanking of about 30 ns (L = 180) gave 52.9 ns.
The burst itself is the kick's, and the loop does not yet make the re-enable as quick as the first start, so this stays open.
