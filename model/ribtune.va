// ==========================================================================
// ribtune.va  behavioural model of the ribtune LNA
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

// The pins keep the order of the ribtune subcircuit. ibias, en and the
// trims carry nothing here, so a deck must give them a DC path. low_gain
// and low_power are sensed only.
module ribtune_model(inp, inn, outp, outn, ibias, en, low_gain, low_power, trim1, trim0, vdd, vss);

inout inp, inn, outp, outn, ibias, en, low_gain, low_power, trim1, trim0, vdd, vss;
electrical inp, inn, outp, outn, ibias, en, low_gain, low_power, trim1, trim0, vdd, vss;
electrical sense, tank, common, coil;

branch (tank, vss) tank_coil;
branch (coil, vss) common_coil;

// --------------------------------------------------------------------------
// Parameters
// --------------------------------------------------------------------------

// Placeholder defaults: every default below but vswitch's is a
// placeholder, not a fit at any corner. The model agrees with the
// transistors only with the fitted values of the corner (datasheet,
// Section 7.4).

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

// low power: every term that moves with the bias current, in the
// low-power bias and high gain
parameter real rin_lp    = 100     from (0:inf);
parameter real vn_lp     = 0.5n    from [0:inf);
parameter real gm1_lp    = 30m     from [0:inf);
parameter real gm3_lp    = 0;
parameter real rt_lp     = 500     from (0:inf);
parameter real lt_lp     = 18n     from (0:inf);
parameter real ct_lp     = 1.7p    from (0:inf);
parameter real gt3_lp    = 0;
parameter real gt5_lp    = 0;
parameter real af_lp     = 0.8     from [0:inf);
parameter real gmc_lp    = 30m     from [0:inf);
parameter real rc_lp     = 4       from (0:inf);
parameter real lc_lp     = 1n      from (0:inf);
parameter real vocm_lp   = 0.6;

// low_gain and low_power threshold at vdd/2, with this width
parameter real vswitch   = 20m     from (0:inf);

// output
parameter real vocm  = 0.6;                      // V above vss

real vd, vc, vt, vt3, vt5, low, lp, dm_share, cm_share, gt, inverse_lt, cap, gt_cubic, gt_fifth, rcm, lcm;
real rin_now, vn_now, gm1_now, gm3_now, gmc_now, af_now, vocm_now;

analog begin

    // Gain and power modes. Logistic steps rather than transition(), which
    // OpenVAF compiles but does not honour.
    low = 1 / (1 + exp(-(V(low_gain, vss) - V(vdd, vss) / 2) / vswitch));
    lp  = 1 / (1 + exp(-(V(low_power, vss) - V(vdd, vss) / 2) / vswitch));

    // power mode
    rin_now  = rin + lp * (rin_lp - rin);
    vn_now   = vn + lp * (vn_lp - vn);
    gm1_now  = gm1 + lp * (gm1_lp - gm1);
    gm3_now  = gm3 + lp * (gm3_lp - gm3);
    gmc_now  = gmc + lp * (gmc_lp - gmc);
    af_now   = af + lp * (af_lp - af);
    vocm_now = vocm + lp * (vocm_lp - vocm);

    // The tank's admittance terms add the changes of both modes to the
    // full-power high-gain values, because low gain in low power has no
    // fit of its own.
    dm_share   = 1 + low * (share - 1);
    cm_share   = 1 + low * (share_cm - 1);
    gt         = 1 / rt + low * (1 / rt_low - 1 / rt) + lp * (1 / rt_lp - 1 / rt);
    inverse_lt = 1 / lt + low * (1 / lt_low - 1 / lt) + lp * (1 / lt_lp - 1 / lt);
    cap        = ct + low * (ct_low - ct) + lp * (ct_lp - ct);
    gt_cubic   = gt3 + low * (gt3_low - gt3) + lp * (gt3_lp - gt3);
    gt_fifth   = gt5 + low * (gt5_low - gt5) + lp * (gt5_lp - gt5);
    rcm        = rc + low * (rc_low - rc) + lp * (rc_lp - rc);
    lcm        = lc + low * (lc_low - lc) + lp * (lc_lp - lc);

    // input
    I(inp, inn) <+ V(inp, inn) / rin_now;
    V(inp, sense) <+ white_noise(vn_now * vn_now, "vn");
    vd = V(sense, inn);
    vc = (V(inp, vss) + V(inn, vss)) / 2;

    // differential transconductance into the tank, which compresses too
    vt  = V(tank, vss);
    vt3 = vt * vt * vt;
    vt5 = vt3 * vt * vt;
    I(tank, vss) <+ dm_share * (gm1_now * vd - gm3_now * vd * vd * vd);
    I(tank, vss) <+ gt * vt + gt_cubic * vt3 + gt_fifth * vt5;
    I(tank, vss) <+ ddt(cap * V(tank, vss));
    V(tank_coil) <+ ddt(I(tank_coil) / inverse_lt);

    // common-mode transconductance into its load
    I(common, vss) <+ cm_share * gmc_now * vc;
    I(common, coil) <+ V(common, coil) / rcm;
    V(common_coil) <+ ddt(lcm * I(common_coil));

    // followers
    V(outp, vss) <+ vocm_now + af_now * (V(common, vss) + V(tank, vss) / 2);
    V(outn, vss) <+ vocm_now + af_now * (V(common, vss) - V(tank, vss) / 2);

end

endmodule
