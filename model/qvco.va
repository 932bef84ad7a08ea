// ==============================================================================
// qvco.va    Phase-domain model of the rumba-quad macro
// ==============================================================================
// The phase is the voltage of an internal node in cycles. Its time derivative
// is the frequency, so no event or delay function is needed. Defaults are the
// tt card (model/cards/tt.inc), written here by scripts/model_cards.py.

`include "constants.vams"
`include "disciplines.vams"

module qvco_model(out_ip, out_qp, out_in, out_qn, vctrl, b1, b0, en, vdd, vss);

inout out_ip, out_qp, out_in, out_qn;
input vctrl, b1, b0, en;
inout vdd, vss;
electrical out_ip, out_qp, out_in, out_qn, vctrl, b1, b0, en, vdd, vss;
electrical phase, envelope, ready;

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------
// control grid
parameter real vc_lo = 0.2          from (-inf:inf);
parameter real vc_hi = 1.4          from (vc_lo:inf);

// frequency of each code at 7 grid points (Hz)
parameter real f0_0  = 2.50501e+09  from (0:inf);
parameter real f0_1  = 2.50873e+09  from (0:inf);
parameter real f0_2  = 2.51645e+09  from (0:inf);
parameter real f0_3  = 2.54878e+09  from (0:inf);
parameter real f0_4  = 2.64325e+09  from (0:inf);
parameter real f0_5  = 2.72267e+09  from (0:inf);
parameter real f0_6  = 2.74044e+09  from (0:inf);
parameter real f1_0  = 2.38817e+09  from (0:inf);
parameter real f1_1  = 2.39132e+09  from (0:inf);
parameter real f1_2  = 2.39874e+09  from (0:inf);
parameter real f1_3  = 2.42569e+09  from (0:inf);
parameter real f1_4  = 2.50685e+09  from (0:inf);
parameter real f1_5  = 2.57201e+09  from (0:inf);
parameter real f1_6  = 2.58553e+09  from (0:inf);
parameter real f2_0  = 2.28531e+09  from (0:inf);
parameter real f2_1  = 2.28846e+09  from (0:inf);
parameter real f2_2  = 2.29425e+09  from (0:inf);
parameter real f2_3  = 2.31797e+09  from (0:inf);
parameter real f2_4  = 2.38738e+09  from (0:inf);
parameter real f2_5  = 2.44221e+09  from (0:inf);
parameter real f2_6  = 2.4551e+09   from (0:inf);
parameter real f3_0  = 2.19873e+09  from (0:inf);
parameter real f3_1  = 2.20036e+09  from (0:inf);
parameter real f3_2  = 2.20547e+09  from (0:inf);
parameter real f3_3  = 2.22636e+09  from (0:inf);
parameter real f3_4  = 2.28614e+09  from (0:inf);
parameter real f3_5  = 2.33447e+09  from (0:inf);
parameter real f3_6  = 2.34542e+09  from (0:inf);

// envelope time constant (s), 90% of the final amplitude at tau * ln(10)
parameter real tau   = 2.31467e-09  from (0:inf);

// delay of the envelope's start after vdd passes 95% of vdd_nom (s)
parameter real t_supply = 4.25521e-10  from [0:inf);
parameter real vdd_nom  = 1.6          from (0:inf);

// output tanh gain and source resistance (ohm)
parameter real gain  = 4.0          from (0:inf);
parameter real rout  = 100          from (0:inf);

// width of the smooth threshold on en, b1, b0 and vdd (V)
parameter real vedge = 0.02         from (0:inf);

// supply state: least delay and discharge time (s), settled ready level
parameter real t_least  = 10e-12       from (0:inf);
parameter real t_drop   = 1e-9         from (0:inf);
parameter real r_top    = 1.2          from (1:inf);

// ------------------------------------------------------------------------------
// Piecewise-linear curve through 7 equally spaced points
// ------------------------------------------------------------------------------
// x is the grid position, 0 at vc_lo and 6 at vc_hi. Every segment adds its
// rise as x crosses it, so the curve is clamped at both ends.
analog function real curve7;
    input x, y0, y1, y2, y3, y4, y5, y6;
    real x, y0, y1, y2, y3, y4, y5, y6;
    begin
        curve7 = y0
            + (y1 - y0) * min(max(x,       0.0), 1.0)
            + (y2 - y1) * min(max(x - 1.0, 0.0), 1.0)
            + (y3 - y2) * min(max(x - 2.0, 0.0), 1.0)
            + (y4 - y3) * min(max(x - 3.0, 0.0), 1.0)
            + (y5 - y4) * min(max(x - 4.0, 0.0), 1.0)
            + (y6 - y5) * min(max(x - 5.0, 0.0), 1.0);
    end
endfunction

real supply, half, on, bit1, bit0, position;
real freq0, freq1, freq2, freq3, freq;
real start, swing_i, swing_q;
real powered, rise, charge, gate;

analog begin

    // --------------------------------------------------------------------------
    // Logic pins
    // --------------------------------------------------------------------------
    // Pins are weighted smoothly against vdd/2, so a code change moves the
    // frequency without a step in the solution.
    supply = V(vdd, vss);
    half   = supply / 2;
    on     = 0.5 * (1 + tanh((V(en, vss) - half) / vedge));
    bit1   = 0.5 * (1 + tanh((V(b1, vss) - half) / vedge));
    bit0   = 0.5 * (1 + tanh((V(b0, vss) - half) / vedge));

    // --------------------------------------------------------------------------
    // Frequency
    // --------------------------------------------------------------------------
    position = 6 * (V(vctrl, vss) - vc_lo) / (vc_hi - vc_lo);
    freq0 = curve7(position, f0_0, f0_1, f0_2, f0_3, f0_4, f0_5, f0_6);
    freq1 = curve7(position, f1_0, f1_1, f1_2, f1_3, f1_4, f1_5, f1_6);
    freq2 = curve7(position, f2_0, f2_1, f2_2, f2_3, f2_4, f2_5, f2_6);
    freq3 = curve7(position, f3_0, f3_1, f3_2, f3_3, f3_4, f3_5, f3_6);
    freq  = (1 - bit1) * ((1 - bit0) * freq0 + bit0 * freq1)
          + bit1       * ((1 - bit0) * freq2 + bit0 * freq3);

    // --------------------------------------------------------------------------
    // Phase in cycles
    // --------------------------------------------------------------------------
    // d(phase)/dt = freq has no DC solution, so the node is held at zero by a
    // unit conductance while $abstime is zero (operating point) and runs free
    // from the first time step on.
    start = ($abstime > 0) ? 0.0 : 1.0;
    I(phase) <+ ddt(V(phase)) - (1 - start) * freq + start * V(phase);

    // --------------------------------------------------------------------------
    // Supply state
    // --------------------------------------------------------------------------
    // ready integrates at 1/t_supply while vdd is above 95% of vdd_nom and is
    // discharged below it. The gate opens as ready passes 1, t_supply after
    // vdd crossed 95%, and ready then settles at r_top so that the gate stays
    // open. A supply that is up at the operating point starts at r_top, so a
    // bench with a fixed supply sees no delay.
    powered = 0.5 * (1 + tanh((supply - 0.95 * vdd_nom) / vedge));
    rise    = min((r_top - V(ready)) / (r_top - 1.0), 1.0);
    charge  = powered * rise / max(t_supply, t_least) - (1 - powered) * V(ready) / t_drop;
    I(ready) <+ ddt(V(ready)) - charge;
    gate    = 0.5 * (1 + tanh((V(ready) - 1.0) / 0.01));

    // --------------------------------------------------------------------------
    // Envelope
    // --------------------------------------------------------------------------
    I(envelope) <+ tau * ddt(V(envelope)) + V(envelope) - on * gate;

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------
    // Q lags I by a quarter cycle. Outputs are parked at vss while en is low
    // or the supply state is not ready.
    swing_i = tanh(gain * V(envelope) * cos(2 * `M_PI * V(phase)));
    swing_q = tanh(gain * V(envelope) * sin(2 * `M_PI * V(phase)));

    I(out_ip, vss) <+ (V(out_ip, vss) - on * gate * half * (1 + swing_i)) / rout;
    I(out_in, vss) <+ (V(out_in, vss) - on * gate * half * (1 - swing_i)) / rout;
    I(out_qp, vss) <+ (V(out_qp, vss) - on * gate * half * (1 + swing_q)) / rout;
    I(out_qn, vss) <+ (V(out_qn, vss) - on * gate * half * (1 - swing_q)) / rout;

end

endmodule
