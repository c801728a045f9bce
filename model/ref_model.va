// Reference VREF model
`include "constants.vams"
`include "disciplines.vams"

module ref_model(vdd, vss, vref, swap, code4, code3, code2, code1, code0, half);
    inout vdd, vss, vref;
    input swap, code4, code3, code2, code1, code0, half;
    electrical vdd, vss, vref, swap, code4, code3, code2, code1, code0, half;

    // kit: pnp_05v5_W3p40L3p40 and res_high_po
    parameter real eg = 1.125;
    parameter real xti = 5.0;
    parameter real tc1 = 0.514e-3;
    parameter real tc2 = 1.22e-6;
    parameter real area_ratio = 24.0;

    // core resistors in units of the array
    parameter real r1_units = 5.0;
    parameter real r2_units = 28.0;
    parameter real r3_units = 15.0;
    parameter real r4_units = 5.0;
    parameter real unit_ohm = 8.16e3;

    // fitted at the corner
    parameter real tnom = 27.0;
    parameter real veb1_nom = 0.698;
    parameter real m1 = 1.0;
    parameter real veb3_nom = 0.706;
    parameter real m3 = 0.2;
    parameter real mirror = 1.0;
    parameter real mirror_tc = 0.0;
    parameter real gain = 12.9;
    parameter real gain_exp = 0.0;
    parameter real bow = 0.0;
    parameter real bow_exp = 0.0;
    parameter real step_in = 0.236e-3;
    parameter real half_steps = 0.5;
    parameter real line = 0.0;
    parameter real vdd_nom = 1.8;

    // op-amp offset at the input, state 0
    parameter real vos = 0.0;

    // output pole and input thresholds
    parameter real pole_hz = 130e3 from (0:inf);
    parameter real vsmooth = 0.05 from (0:inf);

    real t, t0, vt, ratio, res_drift;
    real veb1, veb3, current, vbg;
    real supply, state, code, half_on, offset, delta, target, rout;

    analog begin
        // temperature terms
        t = $temperature;
        t0 = tnom + `P_CELSIUS0;
        vt = `P_K * t / `P_Q;
        ratio = t / t0;
        res_drift = 1.0 + tc1 * (t - t0) + tc2 * (t - t0) * (t - t0);

        // emitter voltages, currents set by resistors
        veb1 = eg * (1.0 - ratio) + veb1_nom * ratio - (xti - m1) * vt * ln(ratio) - vt * ln(res_drift);
        veb3 = eg * (1.0 - ratio) + veb3_nom * ratio - (xti - m3) * vt * ln(ratio) - vt * ln(res_drift);

        // branch current into R3
        current = veb1 / r2_units + vt * ln(area_ratio) / r1_units + (veb1 - veb3) / r4_units;
        vbg = mirror * (1.0 + mirror_tc * (t - t0)) * r3_units * current;

        // swap state, code and half cell
        supply = V(vdd, vss);
        state = tanh((V(swap, vss) - 0.5 * supply) / vsmooth);
        code = 8.0 * (1.0 + tanh((V(code4, vss) - 0.5 * supply) / vsmooth))
             + 4.0 * (1.0 + tanh((V(code3, vss) - 0.5 * supply) / vsmooth))
             + 2.0 * (1.0 + tanh((V(code2, vss) - 0.5 * supply) / vsmooth))
             + 1.0 * (1.0 + tanh((V(code1, vss) - 0.5 * supply) / vsmooth))
             + 0.5 * (1.0 + tanh((V(code0, vss) - 0.5 * supply) / vsmooth));
        half_on = 0.5 * (1.0 + tanh((V(half, vss) - 0.5 * supply) / vsmooth));

        // offset and trim at the input, with the sign of the swap state
        offset = vos + step_in * (code - 15.5 + half_steps * half_on);
        delta = -state * gain * pow(ratio, -gain_exp) * offset;

        // A large trim lifts VREF in both swap states by about the square of
        // its shift (2 mV at either end of the range at 27 C), so the model
        // keeps that even term beside the odd one.
        target = vbg + delta + bow * pow(ratio, bow_exp) * delta * delta + line * (supply - vdd_nom);

        // output through R3, one pole
        rout = r3_units * unit_ohm * res_drift;
        I(vref, vss) <+ (V(vref, vss) - target) / rout;
        I(vref, vss) <+ ddt(V(vref, vss)) / (`M_TWO_PI * pole_hz * rout);
    end
endmodule
