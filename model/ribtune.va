// ==========================================================================
// ribtune.va  behavioural model of the ribtune LNA
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

// The pins keep the order of the ribtune subcircuit. ibias, en and the
// trims carry nothing here, so a deck must give them a DC path. low_gain
// is sensed only.
module ribtune_model(inp, inn, outp, outn, ibias, en, low_gain, trim1, trim0, vdd, vss);

inout inp, inn, outp, outn, ibias, en, low_gain, trim1, trim0, vdd, vss;
electrical inp, inn, outp, outn, ibias, en, low_gain, trim1, trim0, vdd, vss;
electrical sense, tank, common, coil;

branch (tank, vss) tank_coil;
branch (coil, vss) common_coil;

// --------------------------------------------------------------------------
// Parameters
// --------------------------------------------------------------------------

// input
parameter real rin   = 100     from (0:inf);     // ohm across the pins
parameter real vn    = 0.5n    from [0:inf);     // V/sqrt(Hz) at the pins

// differential path
parameter real gm1   = 30m     from [0:inf);     // A/V
parameter real gm3   = 0;                        // A/V^3, positive compresses
parameter real rt    = 500     from (0:inf);     // ohm
parameter real lt    = 18n     from (0:inf);     // H
parameter real ct    = 1.7p    from (0:inf);     // F
parameter real gt3   = 0;                        // A/V^3 across the tank
parameter real gt5   = 0;                        // A/V^5 across the tank
parameter real af    = 0.8     from [0:inf);

// common-mode path
parameter real gmc   = 30m     from [0:inf);     // A/V
parameter real rc    = 4       from (0:inf);     // ohm
parameter real lc    = 1n      from (0:inf);     // H

// low gain: shares of the pair's current that reach the tank, and the
// tank as M3's lower output resistance leaves it
parameter real share     = 1       from [0:inf);
parameter real share_cm  = 1       from [0:inf);
parameter real rt_low    = 500     from (0:inf);
parameter real lt_low    = 18n     from (0:inf);
parameter real ct_low    = 1.7p    from (0:inf);
parameter real gt3_low   = 0;
parameter real gt5_low   = 0;
parameter real rc_low    = 4       from (0:inf);
parameter real lc_low    = 1n      from (0:inf);

// low_gain threshold at vdd/2, with this width
parameter real vswitch   = 20m     from (0:inf);

// output
parameter real vocm  = 0.6;                      // V above vss

real vd, vc, vt, vt3, vt5, low, dm_share, cm_share, gt, inverse_lt, cap, gt_cubic, gt_fifth, rcm, lcm;

analog begin

    // input
    I(inp, inn) <+ V(inp, inn) / rin;
    V(inp, sense) <+ white_noise(vn * vn, "vn");
    vd = V(sense, inn);
    vc = (V(inp, vss) + V(inn, vss)) / 2;

    // Gain mode. A logistic step rather than transition(), which OpenVAF
    // compiles but does not honour.
    low = 1 / (1 + exp(-(V(low_gain, vss) - V(vdd, vss) / 2) / vswitch));
    dm_share   = 1 + low * (share - 1);
    cm_share   = 1 + low * (share_cm - 1);
    gt         = 1 / rt + low * (1 / rt_low - 1 / rt);
    inverse_lt = 1 / lt + low * (1 / lt_low - 1 / lt);
    cap        = ct + low * (ct_low - ct);
    gt_cubic   = gt3 + low * (gt3_low - gt3);
    gt_fifth   = gt5 + low * (gt5_low - gt5);
    rcm        = rc + low * (rc_low - rc);
    lcm        = lc + low * (lc_low - lc);

    // differential transconductance into the tank, which compresses too
    vt  = V(tank, vss);
    vt3 = vt * vt * vt;
    vt5 = vt3 * vt * vt;
    I(tank, vss) <+ dm_share * (gm1 * vd - gm3 * vd * vd * vd);
    I(tank, vss) <+ gt * vt + gt_cubic * vt3 + gt_fifth * vt5;
    I(tank, vss) <+ ddt(cap * V(tank, vss));
    V(tank_coil) <+ ddt(I(tank_coil) / inverse_lt);

    // common-mode transconductance into its load
    I(common, vss) <+ cm_share * gmc * vc;
    I(common, coil) <+ V(common, coil) / rcm;
    V(common_coil) <+ ddt(lcm * I(common_coil));

    // followers
    V(outp, vss) <+ vocm + af * (V(common, vss) + V(tank, vss) / 2);
    V(outn, vss) <+ vocm + af * (V(common, vss) - V(tank, vss) / 2);

end

endmodule
