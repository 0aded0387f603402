// ============================================================================
// suivet.va              Behavioural model of the Suivet reference
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module suivet(vdd, vss, trim0, trim1, trim2, trim3, trim4, vref);
    inout vdd, vss, vref;
    input trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, trim0, trim1, trim2, trim3, trim4, vref;
    electrical source, middle, flux;

    // ------------------------------------------------------------------------
    // Parameters, written per corner by suivet/model_fit.py
    // ------------------------------------------------------------------------

    // extractor output, polynomial in T - 27 C
    parameter real vth0 = 1.0;
    parameter real vth1 = 0.0;
    parameter real vth2 = 0.0;
    parameter real vth3 = 0.0;
    parameter real vth4 = 0.0;

    // asymmetric pair: EKV law of the fb device (f) and the vth device (a)
    parameter real dvt0 = -0.1;
    parameter real dvt1 = 0.0;
    parameter real dvt2 = 0.0;
    parameter real nf0  = 1.3;
    parameter real nf1  = 0.0;
    parameter real isf0 = 1e-6 from (0:inf);
    parameter real xf   = 0.5;
    parameter real na0  = 1.3;
    parameter real na1  = 0.0;
    parameter real isa0 = 4e-8 from (0:inf);
    parameter real xa   = 0.5;

    // tail modulation by its drain, per volt
    parameter real lam0 = 0.0;
    parameter real lam1 = 0.0;

    // trim mirror unit current and tail size in units
    parameter real u0   = 6.5e-9 from (0:inf);
    parameter real xu   = 0.5;
    parameter real nt0  = 56.0;
    parameter real nt1  = 0.0;

    // units of the fixed section and of each trim bit, binary as drawn
    parameter real fixed_units = 4.0;
    parameter real w0 = 1.0;
    parameter real w1 = 2.0;
    parameter real w2 = 4.0;
    parameter real w3 = 8.0;
    parameter real w4 = 16.0;

    // follower offset, polynomial in T - 27 C
    parameter real off0 = 0.0;
    parameter real off1 = 0.0;
    parameter real off2 = 0.0;

    // supply terms about the fitted supply: vth, the pair's constant share,
    // the bias current and the tail against the mirror units
    parameter real kv   = 0.0;
    parameter real kd   = 0.0;
    parameter real ku   = 0.0;
    parameter real kn   = 0.0;
    parameter real vdd0 = 1.8;

    // output impedance rdc (1 + s/wz) / (1 + s/wp)
    parameter real rdc   = 100.0 from (0:inf);
    parameter real fzero = 1e3 from (0:inf);
    parameter real fpole = 1e6 from (0:inf);

    // output noise, V^2/Hz and V^2 at 1 Hz
    parameter real white   = 0.0 from [0:inf);
    parameter real flicker = 0.0 from [0:inf);

    // supply current
    parameter real idd = 6.3e-6;

    real t, tk, ut, ratio, supply;
    real bit0, bit1, bit2, bit3, bit4, count;
    real unit, tail, ia, i_f, ifix, shift;
    real vth, dvt, n_f, n_a, spec_f, spec_a, ptat, follower, target;
    real r_high, inductance;

    analog function real inversion;
        input current, specific;
        real current, specific;
        inversion = ln(exp(sqrt(current / specific)) - 1.0);
    endfunction

    analog function real level;
        input v, half;
        real v, half;
        level = 0.5 * (1.0 + tanh((v - half) / 0.02));
    endfunction

    analog begin
        tk = $temperature;
        t = tk - `P_CELSIUS0 - 27.0;
        ut = `P_K * tk / `P_Q;
        ratio = tk / (`P_CELSIUS0 + 27.0);

        // trim code, each pin against vdd/2
        bit0 = level(V(trim0, vss), V(vdd, vss) / 2);
        bit1 = level(V(trim1, vss), V(vdd, vss) / 2);
        bit2 = level(V(trim2, vss), V(vdd, vss) / 2);
        bit3 = level(V(trim3, vss), V(vdd, vss) / 2);
        bit4 = level(V(trim4, vss), V(vdd, vss) / 2);
        count = fixed_units + w0 * bit0 + w1 * bit1 + w2 * bit2 + w3 * bit3 + w4 * bit4;

        // extractor
        vth = vth0 + t * (vth1 + t * (vth2 + t * (vth3 + t * vth4)));

        // pair currents from the mirror units
        supply = V(vdd, vss) - vdd0;
        unit = u0 * pow(ratio, xu) * (1 + ku * supply);
        tail = (nt0 + nt1 * t) * (1 + kn * supply) * unit;
        n_f = nf0 + nf1 * t;
        n_a = na0 + na1 * t;
        spec_f = isf0 * pow(ratio, xf);
        spec_a = isa0 * pow(ratio, xa);
        ia = count * unit;
        ifix = fixed_units * unit;
        shift = -2 * n_a * ut * (inversion(ia, spec_a) - inversion(ifix, spec_a));
        i_f = tail * (1 + (lam0 + lam1 * t) * shift) - ia;

        // PTAT term: fb - vth of the pair
        dvt = dvt0 + dvt1 * t + dvt2 * t * t;
        ptat = dvt + 2 * n_f * ut * inversion(i_f, spec_f) - 2 * n_a * ut * inversion(ia, spec_a);

        follower = off0 + off1 * t + off2 * t * t;
        target = vth + (kv + kd) * supply + ptat + follower;

        // source and its noise
        V(source, vss) <+ target;
        V(source, vss) <+ white_noise(white, "white") + flicker_noise(flicker, 1.0, "flicker");

        // output impedance: rdc, then (r_high - rdc) in parallel with L
        r_high = rdc * fpole / fzero;
        inductance = (r_high - rdc) / (`M_TWO_PI * fpole);
        I(source, middle) <+ V(source, middle) / rdc;
        I(middle, vref) <+ V(middle, vref) / (r_high - rdc) + V(flux);
        I(flux) <+ inductance * ddt(V(flux)) - V(middle, vref);

        // supply current
        I(vdd, vss) <+ idd;
    end
endmodule
