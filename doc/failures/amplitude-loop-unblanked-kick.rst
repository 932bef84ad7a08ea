Faster descent alone lets the kick stop the oscillation
=======================================================

Doubling the detector's tail (Mpb 2/0.2) and shortening the blanking to about 3 ns
(Rbk L = 10) brought the full-current start's settling, read both ways, from 81 to
106 ns down to 48 to 66 ns at tt, ss_cold and ff_hot (option 22 of the Amplitude
decision, a scratch copy of the extracted core, reenable deck).
At a re-enable the enable kick still drives the tanks to 2.3 to 2.8 times the target,
and with the short blanking the detector then pulled vc down until Mx was off. At
ss_cold the oscillation stopped, with the amplitude at 2% of final 100 ns after the
edge that followed the 300 ns gap and below 0.1% after the 40 ns burst. At ss_hot the
first start slowed to 138 to 154 ns.

Not mended in qcore. The faster descent needs the kick removed from re-enables
(options 17 to 21 and 23). The slow first start at ss_hot follows the target
divider, which rebuilds from vdd over more than 150 ns there (Amplitude decision,
section 6), and is open.
