// ==========================================================================
// ribtune.va  behavioural model of the ribtune LNA
// ==========================================================================

`include "constants.vams"
`include "disciplines.vams"

// The pins keep the order of the ribtune subcircuit. ibias, en and the
// trims carry nothing here, so a deck must give them a DC path.
module ribtune_model(inp, inn, outp, outn, ibias, en, trim1, trim0, vdd, vss);

inout inp, inn, outp, outn, ibias, en, trim1, trim0, vdd, vss;
electrical inp, inn, outp, outn, ibias, en, trim1, trim0, vdd, vss;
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
parameter real af    = 0.8     from [0:inf);

// common-mode path
parameter real gmc   = 30m     from [0:inf);     // A/V
parameter real rc    = 4       from (0:inf);     // ohm
parameter real lc    = 1n      from (0:inf);     // H

// output
parameter real vocm  = 0.6;                      // V above vss

real vd, vc;

analog begin

    // input
    I(inp, inn) <+ V(inp, inn) / rin;
    V(inp, sense) <+ white_noise(vn * vn, "vn");
    vd = V(sense, inn);
    vc = (V(inp, vss) + V(inn, vss)) / 2;

    // differential transconductance into the tank
    I(tank, vss) <+ gm1 * vd - gm3 * vd * vd * vd;
    I(tank, vss) <+ V(tank, vss) / rt + ddt(ct * V(tank, vss));
    V(tank_coil) <+ ddt(lt * I(tank_coil));

    // common-mode transconductance into its load
    I(common, vss) <+ gmc * vc;
    I(common, coil) <+ V(common, coil) / rc;
    V(common_coil) <+ ddt(lc * I(common_coil));

    // followers
    V(outp, vss) <+ vocm + af * (V(common, vss) + V(tank, vss) / 2);
    V(outn, vss) <+ vocm + af * (V(common, vss) - V(tank, vss) / 2);

end

endmodule
