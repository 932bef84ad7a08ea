Bias start on a supply ramp with en tied high
==============================================

With en tied to the supply through its 1 kohm pin source, the enable kick in pbias never fired, because its RC node follows en within about 3 ns and a supply ramp gives it no edge.
The reference then left its zero-current state through the 0.42/4 starter alone.
On the released extracted core at ss_hot, code 3, vctrl = vdd/2 (supply_settle bench), the tanks settled 128.9 ns after vdd reached 95% of a 20 ns ramp, and a 500 ns ramp left no oscillation in the 200 ns after that point.

The fix is a starter that senses the reference's state.
A 0.5/1 nfet mirrors Md's current over 16 into node sg against a 0.42/5 pull-up fed from en.
While the reference carries less than about half its final current, sg stays high and a 2/0.15 nfet holds the kick's RC node low, so the kick stays on.
Once the reference runs, the kick ends about 3 ns later, with vbias below its final value, and the replica restores it from below as after an enable edge.
Together with the change in "Reference settling through its slow tail", the macro settles within 30.6 ns of vdd reaching 95% at every locked corner for both ramps (supply_settle bench, extracted core).
