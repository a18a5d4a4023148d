// =============================================================================
// conserv.va               CONSERV channel, behavioural model
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module conserv_va(vdd, vss, inp, vcm, out, fr, ovl, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, inp, vcm, out, fr, ovl, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, inp, vcm, out, fr, ovl, trim4, trim3, trim2, trim1, trim0;
    electrical gate, amp, flt, att, int, hold, satu, satl, store;

    // -------------------------------------------------------------------------
    // Parameters, at tnom, from the block benches
    // -------------------------------------------------------------------------
    parameter real tnom   = 27;

    parameter real vcm0   = 1.0     from (0:inf);    // vcm level
    parameter real rvcm   = 1e5     from (0:inf);    // vcm output resistance
    parameter real swvcm  = 0       from [0:inf);    // vcm white noise, V^2/Hz
    parameter real sfvcm  = 0       from [0:inf);    // vcm flicker noise, V^2 at 1 Hz

    parameter real rp     = 1       from (0:inf);    // input pole: rp from inp to the gate
    parameter real cp     = 0       from [0:inf);    // and cp on it, which OTA0 takes

    parameter real gm0    = 16e-6   from (0:inf);    // OTA0, input
    parameter real vl0    = 0.3     from (0:inf);
    parameter real a20    = 0;                       // second order, 1/V
    parameter real go0    = 1e-12   from [0:inf);
    parameter real co0    = 0.1e-12 from [0:inf);
    parameter real sw0    = 0       from [0:inf);
    parameter real sf0    = 0       from [0:inf);

    parameter real gm1    = 160e-9  from (0:inf);    // OTA1, load of amp
    parameter real vl1    = 0.5     from (0:inf);
    parameter real a21    = 0;                       // second order, 1/V
    parameter real go1    = 1e-12   from [0:inf);
    parameter real co1    = 0.1e-12 from [0:inf);
    parameter real sw1    = 0       from [0:inf);
    parameter real sf1    = 0       from [0:inf);
    parameter real rf1    = 1       from (0:inf);    // band limit: OTA1 senses amp through rf1
    parameter real cf1    = 0       from [0:inf);    // onto cf1 at flt, which the buffer takes

    parameter real gm2lo  = 0.17e-9 from (0:inf);    // GCT at code 0
    parameter real gm2hi  = 0.40e-9 from (0:inf);    // GCT at code 31
    parameter real vl2    = 0.3     from (0:inf);
    parameter real a22    = 0;                       // second order, 1/V
    parameter real r2     = 100e9   from (0:inf);    // resistance on int
    parameter real cint   = 30e-12  from (0:inf);    // capacitance on int
    parameter real sw2    = 0       from [0:inf);
    parameter real sf2    = 0       from [0:inf);

    parameter real gm3    = 400e-9  from (0:inf);    // OTA3, attenuator input
    parameter real vl3    = 0.5     from (0:inf);
    parameter real a23    = 0;                       // second order, 1/V
    parameter real go3    = 1e-12   from [0:inf);
    parameter real co3    = 0.1e-12 from [0:inf);
    parameter real sw3    = 0       from [0:inf);
    parameter real sf3    = 0       from [0:inf);

    parameter real gm4    = 6e-6    from (0:inf);    // OTA4, load of att
    parameter real vl4    = 0.3     from (0:inf);
    parameter real a24    = 0;                       // second order, 1/V
    parameter real go4    = 1e-12   from [0:inf);
    parameter real co4    = 0.1e-12 from [0:inf);
    parameter real sw4    = 0       from [0:inf);
    parameter real sf4    = 0       from [0:inf);

    parameter real gmb    = 10e-6   from (0:inf);    // output buffer
    parameter real vlb    = 0.1     from (0:inf);
    parameter real cb     = 1.5e-12 from [0:inf);
    parameter real swb    = 0       from [0:inf);
    parameter real sfb    = 0       from [0:inf);

    parameter real vh     = 0.093   from (0:inf);    // detector: trips above vdd - vh
    parameter real vl     = 0.69    from (0:inf);    // and below vcm - vl
    parameter real thold  = 3e-3    from (0:inf);    // ovl held after the last trip
    parameter real tmode  = 10e-3   from (0:inf);    // and after the last trip in fast restore
    parameter real tsat   = 100e-6  from (0:inf);    // unbroken trip on one side that sets fast restore
    parameter real rsw    = 1.1e6   from (0:inf);    // restore follower, 1/gm from inp to vcm
    parameter real kfast  = 11      from [1:inf);    // servo current factor while fast

    // Temperature: p (1 + tc1 dt + tc2 dt^2)
    parameter real tc1vcm = 0;   parameter real tc2vcm = 0;
    parameter real tc1gm0 = 0;   parameter real tc2gm0 = 0;
    parameter real tc1gm1 = 0;   parameter real tc2gm1 = 0;
    parameter real tc1gm2 = 0;   parameter real tc2gm2 = 0;
    parameter real tc1gm3 = 0;   parameter real tc2gm3 = 0;
    parameter real tc1gm4 = 0;   parameter real tc2gm4 = 0;
    parameter real tc1r2  = 0;   parameter real tc2r2  = 0;
    parameter real tc1c   = 0;   parameter real tc2c   = 0;
    parameter real tc1vh  = 0;   parameter real tc2vh  = 0;
    parameter real tc1vl  = 0;   parameter real tc2vl  = 0;

    real dt, vref, code, factor;
    real g0, g1, g2, g3, g4, r2t, ct;
    real vht, vlt, upper, lower, trip, setting, clearing, restore, boost;

    // Limited transconductor with a second-order term: gm (u + a2 u^2), u = vl tanh(v / vl)
    analog function real limited;
        input v, gm, vl, a2;
        real v, gm, vl, a2, u;
        begin
            u = vl * tanh(v / vl);
            limited = gm * (u + a2 * u * u);
        end
    endfunction

    analog function real scaled;
        input value, tc1, tc2, dt;
        real value, tc1, tc2, dt;
        scaled = value * (1 + tc1 * dt + tc2 * dt * dt);
    endfunction

    // A pin reads 1 above half the supply, with a 20 mV soft edge for the solver
    analog function real bit;
        input level, supply;
        real level, supply;
        bit = 0.5 * (1 + tanh((level - 0.5 * supply) / 0.02));
    endfunction

    // 0 to 1 as level rises through threshold, over about 1 mV
    analog function real rising;
        input level, threshold;
        real level, threshold;
        rising = 0.5 * (1 + tanh((level - threshold) / 0.5e-3));
    endfunction

    // Nodes stop near the rails as the real output stages do, through a
    // conductance that a smooth ramp turns on past the edge
    analog function real rail;
        input level, low, high;
        real level, low, high;
        rail = 1e-4 * 0.01 * (ln(1 + exp((level - high) / 0.01)) - ln(1 + exp((low - level) / 0.01)));
    endfunction

    analog begin
        // ---------------------------------------------------------------------
        // Values at the die temperature
        // ---------------------------------------------------------------------
        dt   = $temperature - `P_CELSIUS0 - tnom;
        vref = scaled(vcm0, tc1vcm, tc2vcm, dt);
        g0   = scaled(gm0,  tc1gm0, tc2gm0, dt);
        g1   = scaled(gm1,  tc1gm1, tc2gm1, dt);
        g3   = scaled(gm3,  tc1gm3, tc2gm3, dt);
        g4   = scaled(gm4,  tc1gm4, tc2gm4, dt);
        r2t  = scaled(r2,   tc1r2,  tc2r2,  dt);
        ct   = scaled(cint, tc1c,   tc2c,   dt);
        vht  = scaled(vh,   tc1vh,  tc2vh,  dt);
        vlt  = scaled(vl,   tc1vl,  tc2vl,  dt);

        // ---------------------------------------------------------------------
        // Trim word: servo current factor 0.6 + 0.8 code / 31
        // ---------------------------------------------------------------------
        code = 16 * bit(V(trim4, vss), V(vdd, vss)) + 8 * bit(V(trim3, vss), V(vdd, vss))
             +  4 * bit(V(trim2, vss), V(vdd, vss)) + 2 * bit(V(trim1, vss), V(vdd, vss))
             +      bit(V(trim0, vss), V(vdd, vss));
        factor = 0.6 + 0.8 * code / 31;
        g2 = scaled(gm2lo + (gm2hi - gm2lo) * (factor - 0.6) / 0.8, tc1gm2, tc2gm2, dt);

        // ---------------------------------------------------------------------
        // Overload detector and fast restore
        // ---------------------------------------------------------------------
        // hold runs from 0 to 1 V whatever the supply. A trip fills it within
        // a microsecond, and a constant current empties it from 1 V to the
        // 0.5 V threshold of ovl in thold. The tanh on the drain parks hold at 0.
        // The 0.1 nS leak keeps the operating point from a singular matrix
        // where both terms are flat, and moves thold by under 0.1 %. trip is
        // the OR of the two edges and never exceeds 1, because source stepping
        // at a low supply puts both on. The drain falls to tmode's in the mode.
        upper = rising(V(amp, vss), V(vdd, vss) - vht);
        lower = rising(V(vcm, vss) - vlt, V(amp, vss));
        trip  = 1 - (1 - upper) * (1 - lower);
        restore = bit(V(fr, vss), V(vdd, vss)) * V(store, vss);
        I(vss, hold) <+ trip * (1 - V(hold, vss)) / 1e3;
        I(hold, vss) <+ 0.5e-9 * ((1 - restore) / thold + restore / tmode) * tanh(V(hold, vss) / 0.02)
                        + ddt(1e-9 * V(hold, vss));
        I(hold, vss) <+ 1e-10 * V(hold, vss);
        I(ovl, vss) <+ (V(ovl, vss) - V(vdd, vss) * rising(V(hold, vss), 0.5)) / 1e3;

        // satu and satl, one for each side of the window, run from 0 to 1 V
        // like hold. While that side trips, each charges towards 1 V with a
        // time constant of tsat / ln 2, so it crosses the 0.5 V threshold
        // exactly tsat after the trip starts, and 1 kOhm empties it within a
        // microsecond once the trip stops. A constant current, as in the
        // circuit, would leave them with no conductance while tripped, and
        // Newton steps at the operating point then throw them to kilovolts.
        I(vss, satu) <+ upper * (1 - V(satu, vss)) * 1e-9 * ln(2) / tsat;
        I(satu, vss) <+ (1 - upper) * V(satu, vss) / 1e3 + ddt(1e-9 * V(satu, vss));
        I(satu, vss) <+ 1e-10 * V(satu, vss);
        I(vss, satl) <+ lower * (1 - V(satl, vss)) * 1e-9 * ln(2) / tsat;
        I(satl, vss) <+ (1 - lower) * V(satl, vss) / 1e3 + ddt(1e-9 * V(satl, vss));
        I(satl, vss) <+ 1e-10 * V(satl, vss);

        // store is set once either passes its threshold and cleared while ovl
        // is low, as the circuit's mode capacitor. Between the two it keeps
        // its charge, and the 0.1 nS leak that fixes it at the operating point
        // decays it only over seconds.
        setting  = 1 - (1 - rising(V(satu, vss), 0.5)) * (1 - rising(V(satl, vss), 0.5));
        clearing = 1 - bit(V(ovl, vss), V(vdd, vss));
        I(vss, store) <+ setting * (1 - V(store, vss)) / 1e3;
        I(store, vss) <+ clearing * V(store, vss) / 1e3 + ddt(1e-9 * V(store, vss));
        I(store, vss) <+ 1e-10 * V(store, vss);

        // The follower pulls inp to vcm in the mode, from the supply and not
        // from vcm, and the servo runs fast only between trips, to avoid
        // winding up at a rail
        boost   = 1 + (kfast - 1) * restore * (1 - trip);
        I(inp, vss) <+ restore * V(inp, vcm) / rsw;

        // ---------------------------------------------------------------------
        // vcm
        // ---------------------------------------------------------------------
        I(vcm, vss) <+ (V(vcm, vss) - vref) / rvcm;
        I(vcm, vss) <+ white_noise(swvcm / (rvcm * rvcm), "vcm_white");
        I(vcm, vss) <+ flicker_noise(sfvcm / (rvcm * rvcm), 1, "vcm_flicker");

        // ---------------------------------------------------------------------
        // Input pole
        // ---------------------------------------------------------------------
        I(inp, gate) <+ V(inp, gate) / rp + white_noise(4 * `P_K * $temperature / rp, "rp_thermal");
        I(gate, vss) <+ ddt(cp * V(gate, vss));

        // ---------------------------------------------------------------------
        // Gain stage: amp - vcm = (gm0 / gm1) (gate - att)
        // ---------------------------------------------------------------------
        // OTA1 senses amp through rf1 onto cf1, which makes the load loop a
        // second-order low-pass at flt. The defaults leave flt equal to amp.
        I(vss, amp) <+ limited(V(gate, att), g0, vl0, a20);
        I(vss, amp) <+ limited(V(vcm, flt), g1, vl1, a21);
        I(amp, flt) <+ V(amp, flt) / rf1;
        I(flt, vss) <+ ddt(cf1 * V(flt, vss));
        I(amp, vss) <+ (go0 + go1) * (V(amp, vss) - vref) + ddt((co0 + co1) * V(amp, vss));
        I(amp, vss) <+ rail(V(amp, vss), 0.05, V(vdd, vss) - 0.05);
        I(vss, amp) <+ white_noise(g0 * g0 * sw0, "gm0_white") + flicker_noise(g0 * g0 * sf0, 1, "gm0_flicker");
        I(vss, amp) <+ white_noise(g1 * g1 * sw1, "gm1_white") + flicker_noise(g1 * g1 * sf1, 1, "gm1_flicker");

        // ---------------------------------------------------------------------
        // Output buffer: unity gain from flt, pole at gmb over its load
        // ---------------------------------------------------------------------
        I(vss, out) <+ gmb * vlb * tanh(V(flt, out) / vlb);
        I(out, vss) <+ ddt(cb * V(out, vss)) + rail(V(out, vss), 0.05, V(vdd, vss) - 0.05);
        I(vss, out) <+ white_noise(gmb * gmb * swb, "buf_white") + flicker_noise(gmb * gmb * sfb, 1, "buf_flicker");

        // ---------------------------------------------------------------------
        // Integrator: gm2 from out onto C and R2, kfast times gm2 and its limit while fast
        // ---------------------------------------------------------------------
        I(vss, int) <+ boost * limited(V(out, vcm), g2, vl2, a22);
        I(int, vss) <+ (V(int, vss) - vref) / r2t + ddt(ct * V(int, vss));
        I(int, vss) <+ rail(V(int, vss), 0.05, V(vdd, vss) - 0.05);
        I(vss, int) <+ white_noise(g2 * g2 * sw2, "gct_white") + flicker_noise(g2 * g2 * sf2, 1, "gct_flicker");

        // ---------------------------------------------------------------------
        // Attenuator: att - vcmq = (gm3 / gm4) (int - vcmq)
        // ---------------------------------------------------------------------
        // vcmq is vcm filtered below 1 Hz, so the attenuator takes the
        // noiseless level; vcm noise would otherwise reach inp one to one.
        I(vss, att) <+ limited(V(int, vss) - vref, g3, vl3, a23);
        I(vss, att) <+ limited(vref - V(att, vss), g4, vl4, a24);
        I(att, vss) <+ (go3 + go4) * (V(att, vss) - vref) + ddt((co3 + co4) * V(att, vss));
        I(att, vss) <+ rail(V(att, vss), 0.05, V(vdd, vss) - 0.05);
        I(vss, att) <+ white_noise(g3 * g3 * sw3, "gm3_white") + flicker_noise(g3 * g3 * sf3, 1, "gm3_flicker");
        I(vss, att) <+ white_noise(g4 * g4 * sw4, "gm4_white") + flicker_noise(g4 * g4 * sf4, 1, "gm4_flicker");
    end
endmodule
