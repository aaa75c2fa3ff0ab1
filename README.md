# ribtune

ribtune is a fully differential low-noise amplifier for the 880 to 920 MHz
receive path of a wireless microcontroller, on IHP SG13G2 with sg13_lv MOS
devices and a 1.2 V supply. Its tuning elements are interwound 1:1
transformers with k = 0.8. A differential signal sees (1+k)L = 1.8L in each
winding, while a common-mode signal sees (1-k)L = 0.2L, so the tanks that
set the gain are detuned for supply and substrate noise from the
microcontroller's digital core. Two independent spirals of the same
differential inductance keep their full value in common mode.

```
            vdd                                 vdd
             |                                   |
 inp --Cc--[T1a]--+-- gp  +---------------+     [T2]  centre at vdd
                  |       |   lna_core    | dp --+--+---- lna_buffer --- outp
            rhigh +-- rg  | M1 M2 pair    | dn --+--|---- (NMOS SF) ---- outn
                  |       | M3 M4 casc.   |  Ct, Rd |         |
 inn --Cc--[T1b]--+-- gn  | MG1 MG2 steer |         |    mixer gate load
                          | M5 M6 replica |
                          +---------------+
                    sp, sn -> Ls coils -> vss
 ibias -> lna_bias (en, low_gain, low_power, trim1, trim0) -> rg, rd, vcas, steer, vbn
```

An inductively degenerated cascode pair (M1 to M4) is series-tuned at its
gates by T1 and the coupling capacitors Cc. Its drains are loaded by T2,
whose centre sits at vdd, tuned by a differential cap_cmim Ct and damped by
an rppd resistor Rd across dp and dn, which common mode never sees. NMOS
source followers drive the mixer's gates. A replica of one pair finger (M5,
M6) carries the trimmed bench current and sets the pair's gate bias through
rhigh resistors.

The pin low_gain selects a mode with about 11 dB less gain for strong
signals. Steering cascodes MG1 and MG2 (280 um each, 1.4 times M3) share
each cascode's source and gate voltage, with their drains at vdd, once
lna_bias drives their gate net steer to vdd. About three quarters of the
signal current then returns to vdd without reaching the tank, while the
input match and the pair's bias stay as they are. steer is decoupled by a
5.4 pF cap_cmim, so that the common mode divides as the differential
signal does.

The pin low_power selects a mode that draws under half the supply
current. lna_bias then cuts three of the five output legs of the replica
mirror and four of the eight units of the followers' sink reference, so
the pair runs at 0.4 and the followers at 0.5 of their full-power
current from the same 100 uA bench current, and the trims act as
fractions of either mode's current. The whole specification holds in
that mode too, with the noise figure at ss_hot as the binding row.

## 1. Results

The table below gives the worst value of each row of the specification
over its five corners (tt, ss_hot, ss_cold, ff_cold and ss_hot_bcs, the
crossing where the first tank lost its gain), from `signoff run
signoff/ribtune.toml` as `.ci/run` ran it on a fresh clone on 2026-12-25.
In that run lna_core, lna_buffer and lna_bias are simulated from their
extracted layouts (capacitance only), and lna_input and lna_tank from
their schematic netlists with the kit's passives, junction areas and the
estimated wire loads from the drawn blocks' edges to the transformers and
coils, so every source below is the three extracted blocks with the two
passive blocks on their schematics.

| row | limit | worst | where |
|---|---|---|---|
| gain of a -40 dBm tone, enabled from rest (function_tt) | at least 15 dB | 23.31 dB | tt |
| the same at every corner (function) | at least 15 dB | 19.33 dB | ss_hot |
| differential gain, 880 to 920 MHz | at least 15 dB | 18.47 dB | ss_hot |
| noise figure at 900 MHz | at most 4.5 dB | 2.99 dB | ss_hot |
| differential S11, 880 to 920 MHz | at most -8 dB | -13.9 dB | ss_hot_bcs |
| common-mode rejection at 900 MHz | at least 20 dB | 35.6 dB | ss_hot |
| the same over 30 mismatch samples | at least 20 dB | 39.8 dB | tt |
| input 1 dB compression | at least -25 dBm | -18.9 dBm | ss_cold |
| Rollett K, 0.1 to 10 GHz | above 1 | 131 | ff_cold |
| supply current | at most 12 mA | 10.01 mA | tt |
| supply ripple to the differential output at 900 MHz (supply) | at most -40 dB | -68.2 dB | ss_cold |
| the same over 30 mismatch samples (supply_mismatch) | at most -34 dB | -44.3 dB | tt |
| model against transistors, gain at 900 MHz, the larger of the three modes | at most 1 dB | 0.32 dB | ff_cold |
| model against transistors, input 1 dB point, the larger of the three modes (the project's row model_ip1db) | at most 2 dB | 0.38 dB | tt |
| model against transistors, two-tone IIP3, both gain modes (the project's row model_iip3, tt only) | at most 1.5 dB | 0.58 dB | tt |
| stretch: noise figure at tt | at most 3.5 dB | 1.82 dB | tt |
| stretch: common-mode rejection | at least 30 dB | 35.6 dB | ss_hot |

The low-gain rows hold at the same five corners in the same run, as the
following table gives.

| row | limit | worst | where |
|---|---|---|---|
| gain step at 900 MHz (gain_step) | 10 to 14 dB | 10.56 dB (up to 11.70 dB) | ss_hot |
| common-mode rejection at 900 MHz (cmrr_low) | at least 20 dB | 34.4 dB | ss_hot_bcs |
| noise figure at 900 MHz (nf_low) | at most 12 dB | 8.30 dB | ss_hot |
| differential S11, 880 to 920 MHz (s11_low) | at most -8 dB | -12.9 dB | ss_hot_bcs |
| Rollett K, 0.1 to 10 GHz (k_low) | above 1 | 1481 | ff_cold |
| input 1 dB compression (ip1db_low) | at least -10 dBm | -7.93 dBm | ss_cold |
| settling after a low_gain edge (switch) | at most 100 ns | 15.6 ns | ss_hot |
| supply current in low gain (idd_low) | at most 12 mA | 10.40 mA | tt |

The low-power rows hold at the same five corners in the same run, in
high gain, as the following table gives.

| row | limit | worst | where |
|---|---|---|---|
| noise figure at 900 MHz (nf_lp) | at most 4.5 dB | 4.32 dB | ss_hot |
| differential gain, 880 to 920 MHz (gain_lp) | at least 15 dB | 15.99 dB | ss_hot |
| common-mode rejection at 900 MHz (cmrr_lp) | at least 20 dB | 37.3 dB | ss_hot |
| differential S11, 880 to 920 MHz (s11_lp) | at most -8 dB | -12.0 dB | ss_cold |
| Rollett K, 0.1 to 10 GHz (k_lp) | above 1 | 177 | ff_cold |
| input 1 dB compression (ip1db_lp) | at least -25 dBm | -20.6 dBm | ss_cold |
| supply current in low power (idd_lp) | at most 5 mA | 4.79 mA | tt |
| settling after a low_power edge (power) | at most 1000 ns | 430 ns | ss_cold |

The noise figure in low power has 0.18 dB of margin at ss_hot, which is
the mode's binding row, as the review of the plan expected. The
specification holds the noise figure at 900 MHz only. At the band edge of
920 MHz and ss_hot the low-power mode reads 4.53 dB, just past 4.5 dB,
against 3.1 dB in full power (curves bench, `make plots`). No row holds
the band edge, and its cause in low power has not been analysed. Low gain in
low power is recorded only: its step is 10.3 to 11.3 dB and its rejection
36.8 to 42.4 dB over the five corners (ac_lp).

The sign-off ends SIGNOFF PASS. `signoff/pending` lists only the receive
chain's configuration, whose limits are copied but which is later work.
Each drawn block is also judged alone by its own configuration, and each
ends SIGNOFF PASS in the same run with zero DRC errors and an LVS match,
as the following table gives.

| configuration | row | limit | worst | where |
|---|---|---|---|---|
| `signoff/lna_core.toml` | mirror error, 100 uA into the replica | at most 15 % | 9.0 % | ss_hot |
| `signoff/lna_core.toml` | largest mirrored coupling difference over its allowance (the project's row coupling) | at most 1 | 0.38 | extraction |
| `signoff/lna_buffer.toml` | buffer gain into the mixer load | at least -2.5 dB | -1.94 dB | ss_hot |
| `signoff/lna_bias.toml` | largest trim-code deviation, both power modes | at most 10 % | 7.31 % | ff_cold |

The first drawing of lna_buffer put about 283 fF of wiring on each output
and took the whole amplifier's 1 dB point from -17.6 to -22.8 dBm at
ss_cold, while the buffer's own gain row passed (design notes, F23). The
committed drawing carries 51 fF on each output, and the p1db bench gives
-18.9 dBm at ss_cold.

The Verilog-A model `model/ribtune.va` takes its parameters from block
benches at each corner, in full-power high gain, full-power low gain and
low-power high gain. In the same run it agrees with the transistors on
gain at 900 MHz within 0.32 dB in high gain, 0.03 dB in low gain and
0.30 dB in low power, on the gain step within 0.29 dB, and on the input
1 dB point within 0.25, 0.38 and 0.22 dB in the three modes. Its
common-mode rejection reads 1.0 to 2.0 dB below the transistors' in every
mode. With third- and fifth-order terms across the tank, fitted where the
drains and followers compress, its two-tone IIP3 stands for the whole
amplifier: at tt the transistors give -5.5 dBm in high gain and 5.7 dBm
in low gain (896 and 904 MHz, -30 dBm and -20 dBm each), and the model
agrees within 0.58 dB. Over the five corners the model gives -9.3 to
-3.5 dBm in high gain and 2.1 to 6.0 dBm in low gain. The datasheet
gives every figure at every corner.

The extraction leaves out the gate resistance. Each 5 um finger is
contacted at both ends, about 22 ohm as a distributed gate, so each
40-finger half carries about 0.6 ohm, which costs about 0.05 dB of noise
figure. The worst noise figure of 2.99 dB leaves 1.5 dB to the limit, and
the low-power mode's 4.32 dB leaves 0.18 dB, about 0.13 dB once the
gate resistance is counted.

The transformer is what holds the rejection. The recorded run
`doc/runs/ac_uncoupled.txt` replaces T1 and T2 by uncoupled coils of 1.8L
at the same winding Q, and the rejection falls from 40.0 to 12.3 dB at tt
and from 35.6 to 9.1 dB at ss_hot (against `doc/runs/ac_coupled.txt`),
while the gain falls by 1.2 to 3.7 dB for the lower Q of the longer spirals.

Each block's shortest bench was also run at the crossings of the corner
ranges (`make crossings`, `doc/crossings.rst`, record
`doc/runs/crossings.txt`). One crossing missed the gain row with the
first tank, and is now the locked corner ss_hot_bcs. The datasheet
`doc/datasheet.md` gives every row at every corner and the recorded
figures beside them.

The absolute maximum input is the highest 2 dB step of a 900 MHz tone at
which no device of lna_core or lna_buffer passes the kit's safe operating
limit between any two of its terminals. The kit's sg13_lv model cards
state those limits as the parameters VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX,
VDB_MAX and VSB_MAX, 1.6 V each, and `rf/absmax.py` reads them from the
kit's `sg13g2_moslv_parm.lib`. The records `doc/runs/absmax.txt`,
`absmax_low.txt`, `absmax_lp.txt` and `absmax_off.txt` (`make records`,
with the three drawn blocks extracted) give the ratings in the following
table.

| mode | absolute maximum input | set at | first past 1.6 V |
|---|---|---|---|
| high gain, full power | -26 dBm | ff_cold | M3 drain to bulk |
| low gain, full power | -14 dBm | ff_cold | M4 drain to bulk |
| high gain, low power | -24 dBm | ff_cold | M3 drain to bulk |
| disabled, en low | +6 dBm | ff_cold, ss_hot_bcs | M1 gate to source |

T2's centre holds the cascodes' drains at vdd, and the tank swings about
it, so in high gain the drains pass the kit's limit before the amplifier
compresses at two corners: at tt the rating is -20 dBm against a 1 dB
point of -17.1 dBm, and at ff_cold -26 dBm against -17.7 dBm (p1db bench
of the same sign-off). The low-power mode does the same at ff_cold
(-24 dBm against -19.4 dBm). This is a limit of use: above those levels
the high-gain mode must not be selected, and the low-gain mode is the one
for strong signals, rated 10 to 12 dB higher.

Each bench's run time on one core with the three blocks extracted is
recorded in `doc/runs/run_times.txt`. That record was made while
`make plots` shared the machine for part of its run, so its times may
read somewhat high. The drawn buffer and bias more than doubled the
transient benches' times, so their periods were cut (design notes, F26),
never their time step, and the model bench's third mode was shortened the
same way (F43). At ss_cold the model bench takes 184 s, the function
bench 141 s, p1db 136 s, p1db_low 127 s, the switch bench 125 s,
p1db_lp 114 s and the power bench 23 s. At tt the model bench takes
450 s, because it also runs the transistors' two tones there (about
three minutes of it). The record lists the model bench at ss_cold with a
non-zero exit: `signoff sim --corner ss_cold` asks every row of the
bench at that corner, and the row model_iip3 has a figure at tt alone,
so it reads as not measured there, while the bench itself ran whole and
its other rows were met.

![Gain and match in both gain modes at the five corners](doc/plots/gain_modes.png)

Every active block is drawn, each by its own Magic script under `layout/`
with the kit's device generator, and shown below (`make layout-png`). The
following table gives their size. lna_input and lna_tank hold the
transformers, coils and their capacitors and resistors, and stay as
schematics around the lumped passive models.

| block | area | extracted devices | drawing |
|---|---|---|---|
| lna_core | 109 um by 42 um | 198 | input and cascode rows of 5 um fingers in common centroid with the replica at their centre, steering cascodes MG1 and MG2 above them in 14 fingers of 20 um, one guard ring and a substrate strip between the cascode row and MG1 and MG2 |
| lna_buffer | 112 um by 34 um | 100 | followers M7 and M8 in one common-centroid row of 11.25 um fingers beside one row of the sinks M9 and M10 in 25 um fingers, each output one short strap (51 fF of wiring each) |
| lna_bias | 248 um by 81 um | 74 | the bench-current mirror MB0 to MB4 in one common-centroid row of 25 units, the PMOS mirrors as interdigitated pairs, the switches, enable logic and steer driver beside them, and four cap_cmim decouplers |

The devices whose gates carry no signal (the sinks, the supply switch, the
steering cascodes, the mirrors) are drawn with fingers of 10 to 25 um, so
that the whole drawn set extracts to 372 devices. lna_buffer's finger
strips are contacted over their middle half only, without the generator's
via stacks, which keeps each output at 51 fF. The capacitance-only
extraction leaves out the source resistance that this adds, estimated at
about 1.5 percent of the sinks' current at 1.4 mA (7 ohm per square
assumed for silicided active) and under 0.5 ohm for each follower, while
MK0 in lna_bias is contacted over its whole length.

![lna_core layout](doc/plots/lna_core_layout.png)

![lna_buffer layout](doc/plots/lna_buffer_layout.png)

![lna_bias layout](doc/plots/lna_bias_layout.png)

## 2. Getting started

The project needs the following tools on PATH, with the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|---|---|
| signoff | the project's sign-off (`signoff run`, `signoff sim`), and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| xschem | netlisting the leaf schematics |
| OpenVAF | compiling the Verilog-A model for ngspice |
| Magic | drawing lna_core, lna_buffer and lna_bias with the kit's device generator, and their extraction |
| KLayout, Netgen | DRC and LVS of the drawn blocks, run by signoff; KLayout's Python module for the layout pictures |
| tclsh | run, netlist and layout scripts |
| Python 3 with venv | S-parameter, noise, compression and settling reduction and the model's fits (numpy, scikit-rf, matplotlib, pytest, at the versions pinned in `requirements.txt`) |

Two commands do all the set-up on a fresh machine. Both install the Python
packages, netlist the schematics and draw the blocks first. The packages go
into a virtual environment under `build/venv`, because Debian's python3
refuses installs outside one, and make puts its `bin` first on PATH, so
that signoff's post commands and the command benches use it too. A
`signoff sim` run by hand needs the same PATH
(`export PATH=$PWD/build/venv/bin:$PATH`).

```
make tt       # main job: every transistor bench at tt, then the results table
make check    # the tests, then the whole sign-off (what .ci/run calls)
```

`make signoff` runs the receive chain's configuration beside the
amplifier's and prints its report after theirs.

Other targets are `make sim BENCH=ac CORNER=ss_hot` for one bench at one
corner while designing, `make layout` for the .mag and .gds of the three
drawn blocks under build/layout, `make model` for build/model/ribtune.osdi, `make records` for the runs kept in `doc/runs`, `make crossings` for
the crossing runs alone, `make zout` for the table of ribtune's output
impedance that the mixer-alone benches read, and `make plots` and `make layout-png` for the
pictures in `doc/plots`.

## 3. Pins

The pins of the `ribtune` subcircuit are listed in the following table.

| pin | direction | description |
|---|---|---|
| inp, inn | input | RF input from a 100 ohm differential source, AC-coupled inside |
| outp, outn | output | follower outputs into the mixer's gates, DC-coupled, common mode 0.48 V at ss_cold to 0.77 V at ff_cold (model.fit_vocm_v in the sign-off) |
| ibias | input | 100 uA pushed in by the microcontroller's bias source |
| en | input | 1 enables, 0 switches the amplifier off, leaving 0.86 uA from vdd at ff, 85 C and 1.08 V (function bench, `doc/runs/crossings.txt`) and just over 1 uA at 1.32 V |
| low_gain | input | 1 selects the low-gain mode (step of 10.5 to 11.7 dB), 0 the high-gain mode; acts only while en is 1 |
| low_power | input | 1 selects the low-power mode (about 4.8 mA at tt), 0 the full-power mode; acts only while en is 1 |
| trim1, trim0 | input | pair current 0.75, 0.875, 1.0 and 1.125 of nominal for codes 0 to 3, set by the ratio of the trim legs, with code 2 nominal |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

## 4. Verification

Each locked row has one bench, a plain ngspice deck under `benches/` that
includes `spice/ribtune.spice` and the shared fixture. The fixture feeds
the input through two 50 ohm resistors from a balanced source centred on
vss, loads each output with one sg13_lv_nmos mixer gate (40 um in 8
fingers) and 20 fF of wire, and drives en, low_gain, low_power and the
trims through 1 kohm with 1 ns edges. Every bench runs in high gain and
full power unless its name ends in _low or _lp. The low-gain and
low-power benches are thin decks that set the mode (and, for p1db_low and
p1db_lp, the first step) and include the same deck body as their twins.
The bias window of every small-signal body (``benches/window.spice``)
follows the power mode: 6 to 14 mA in full power and 2.5 to 7 mA in low
power, with vcas at vdd.

| bench | analysis | figures |
|---|---|---|
| function | transient from rest, en at 10 ns, a 60-period tone from 1 us, gain over its last 20 periods | gain_db, idd_ma, idd_off_ua, settle_mv |
| ac, ac_lp | AC in the deck's power mode (one body, `benches/ac_deck.spice`): differential, common-mode, then supply ripple drive in high gain, then differential and common-mode drive in low gain after alterparam and reset | gain_min_db, cmrr_db, gain_imbalance_db, phase_error_deg, supply_dm_db, supply_cm_db, gain_step_db, cmrr_low_db, gain_low_min_db |
| noise, noise_low, noise_lp | .noise at 900 MHz, source at 290 K | nf_db |
| sparam, sparam_low, sparam_lp | four-port .sp, 0.1 to 10 GHz, reduced with scikit-rf | s11_max_db, k_min, k_cm_min, mu_min, sdd21_900_db |
| p1db, p1db_low, p1db_lp | stepped tone from the settled bias in 2 dB steps of 12 periods, the last 6 measured, starting 3 periods early at its first level, -30 to -8 dBm in high gain, -16 to +2 dBm in low gain and -28 to -10 dBm in low power | ip1db_dbm, m3_vds_peak_v, sink_vds_min_v |
| switch | 280 ns transient from the settled bias under a -40 dBm tone, low_gain raised at 40 ns and lowered at 160 ns, so each state lasts 120 ns, reduced by `rf/settle.py` | settle_ns, settle_rise_ns, settle_fall_ns, idd_low_ma, idd_high_ma, step_db |
| power | 5 us transient with no tone, enabled from rest, low_power raised at 1 us and lowered at 3 us, gates checked against rg at the end of each state, reduced by `rf/power.py` | idd_lp_ma, idd_full_ma, idd_ratio, settle_ns, settle_rise_ns, settle_fall_ns |
| absmax, absmax_low, absmax_lp, absmax_off | stepped tone in high gain, low gain, low power and with en low, every net of lna_core and lna_buffer saved, reduced by `rf/absmax.py` against the limits of the kit's model cards (records only) | absmax_dbm |
| xfmr | AC on the passive models | q_900, k_900, srf_ghz |
| ac_uncoupled | ac bench with T1 and T2 split into uncoupled coils | gain_min_db, cmrr_db |
| ac_imbalance | ac bench with each transformer's windings 2 percent apart in L and 5 percent in R, both signs | cmrr, gain imbalance, phase error, gain and supply figures of each sign |
| model | command bench `benches/model.tcl`: block benches in both gain modes at the run's corner, fit, then the transistors and the model through one source, load and gain measure, and one short stepped tone on both | gain_error_db, ip1db_error_db, their values in each mode, the gain, step, rejection and 1 dB point of the transistors and the model in both modes, iip3_dbm, iip3_low_dbm, model_nf_db, transistor_nf_db, fit_* |
| curves, curves_uncoupled | AC and .noise sweeps for `make plots`, with transformers and with uncoupled coils | curve_points |
| core | DC on the extracted lna_core alone (`signoff/lna_core.toml`) | mirror_error_pct |
| netcap | extracted capacitance of gp and gn, sp and sn, dp and dn, x1p and x1n, and every mirrored pair of couplings between the halves' nets (`signoff/lna_core.toml`, row coupling) | cap_*_ff, cap_*_diff_pct, cc_*_ff, cc_worst_ratio, cc_shared_worst_ratio |
| buffer | AC on the extracted lna_buffer alone, inputs at vdd, into the mixer load, vbn from a diode of MK0's size fed 100 uA (`signoff/lna_buffer.toml`) | gain_db |
| bias | DC on the extracted lna_bias alone at the four trim codes in both power modes, rd into a stand-in for the replica (`signoff/lna_bias.toml`) | trim_error_pct, i_rd_code*_ua |

Every small-signal bench prints its operating-point supply current and
V(vcas), and writes no figure outside its window. The function bench
prints no gain unless both gates are within 1 mV of rg at 0.9 us. The
compression point is taken on the output against the source voltage,
never on the pin gain, and the sweep must reach 3 dB past it.

The sparam bench also prints the Rollett factor of the common-mode block
(k_cm_min) and the Edwards-Sinsky mu of the differential block (mu_min),
because differential K shows only differential stability. The lowest
common-mode K is 5.7 at ff_cold with the three blocks extracted, and 51
in low gain. The ac bench's supply figures are the ripple on vdd that reaches the
differential and the common-mode output. T2's centre sits at vdd, so the
ripple reaches the output common mode almost unattenuated (-2.7 dB at
tt). The differential part comes from the drawn core's asymmetry and,
over the 30 mismatch samples (`doc/runs/ac_mismatch.txt`), from mismatch.
It was -47 dB at tt with the first drawing of the core and
-30.6 dB once the steering row was added, because the x1 buses of that
drawing coupled unequally to the other half's nets (13.5 fF from dp to
x1n against 2.2 fF from dn to x1p, and 12.2 fF from x1p to sn against
0.6 fF from x1n to sp), so the common mode that the supply drives
through MG's 95 fF from vdd to each x1 turned partly differential
(design notes, F30). The redrawn routes swap the x1 buses at the centre
and keep every strap beside the channel on the bus's own half, so each
mirrored pair of couplings agrees within 0.38 of its allowance of
10 percent or 0.5 fF. The row coupling of `signoff/lna_core.toml` holds
that rule on the extraction, and the rows supply and supply_mismatch
hold the figure itself.

The switch bench starts from the operating point in high gain and checks
it as the small-signal benches do. `rf/settle.py` finds the two low_gain
edges at half swing, the output amplitude period by period, each mode's
final amplitude from its last 10 periods, and the time after each edge
from which the amplitude stays within 1 dB of it, so a settling time can
read up to one period (1.1 ns) late, never early. The supply current in
low gain is averaged from the end of that settling to the falling edge.

The model `model/ribtune.va` is compiled by `make model` with OpenVAF. It
has an input resistance rin across the pins, an input-referred white noise
voltage vn, a differential transconductance gm1 v - gm3 v^3 into a parallel
R, L, C tank with a conductance gt3 v^3 + gt5 v^5 across it, a follower
gain af, and a common-mode path gmc into Rc in series with Lc. Its pins
low_gain and low_power act through logistic functions of their voltages
around vdd/2 (OpenVAF compiles transition() but does not honour it). In
low gain both transconductances are scaled by their shares of the pair's
current that reach the drains (share and share_cm), and the tank and
common-mode load take their low-gain values, because M3's lower output
resistance damps the tank. In low power every parameter that moves with
the current (rin, vn, gm1, gm3, the tank, gt3, gt5, af, gmc, Rc, Lc and
the output common mode) takes its low-power value, and low gain in low
power is the product of both changes. The parameter defaults in
`model/ribtune.va`, but for the switching width vswitch, are placeholders,
not a fit at any corner: the model
agrees with the transistors only with the fitted values of the corner,
which `doc/datasheet.md` gives in Section 7.4.

The model bench fits rin, gm1 and gmc at 900 MHz on the input network with
the core and bias (drains held at vdd), gm3 from a stepped tone against
the pin voltage, and the low-gain shares from the same block with
low_gain high. The tank is fitted in each mode from its impedance across
877.5 to 922.5 MHz with the buffer and the biased core as its load, and
its odd terms from a stepped differential current into dp and dn at
900 MHz: gt3 from the slope of the excess conductance on the low steps,
which sets the small-signal third-order term, and gt5 so that the model
compresses by 1 dB where the block does. A cubic alone cannot give both,
because the followers' knee is sharper than a cubic's. af comes from the
buffer into the mixer load and vn from .noise of the whole amplifier, and
every block is fitted again in the low-power bias. The bench composes
those blocks in its own decks, never through `spice/ribtune.spice`, so a
slip in the top moves the transistor gain and not the model's. It then
runs one short stepped tone in each of the three modes (full-power high
gain, full-power low gain, low-power high gain) on the whole transistor
amplifier and on the model, from 2.5 dB below the model's own estimated
1 dB point to 5 dB past it, each against its own ac gain, and prints
gain_error_db and ip1db_error_db, the larger of the three modes' errors.
The row model_ip1db of `signoff/ribtune.toml`, the project's own, holds
the 1 dB point to 2 dB at every corner. At tt the bench also runs two
tones at 896 and 904 MHz (-30 dBm each in high gain, -20 dBm in low gain)
on the transistors and on the model, reads IM3 at 888 and 912 MHz by a
least-squares fit of every product up to seventh order over 125 ns
(`rf/intermod.py`), and prints iip3_error_db, the largest difference over
both modes and both IM3 sides, which the project's row model_iip3 holds
to 1.5 dB.

Six faults are planted, each a patch applied to a copy.
`tests/faults/t2_reversed_dots.patch` reverses T2's secondary, so
differential current sees (1-k)L, the tank tunes near 2.7 GHz, and the
sign-off shows the gain row failing.
`tests/faults/input_sources_crossed.patch` swaps sp and sn on the top's
lna_input instance, so each gate's Cg and coil land on the other half's
source. The blocks are unchanged, the whole amplifier's gain moves by 2 to
17 dB, and the sign-off shows the model row failing.
`tests/faults/steering_drains_on_tank.patch` joins the drains of MG1 and
MG2 to dp and dn instead of vdd, in the schematic and the drawing alike,
as a designer who reads MG as a second cascode might. The step falls to
0.08 dB at tt and the sign-off shows the gain_step row failing.
`tests/faults/m1_finger_on_m2_drain.patch` takes the drain of one M1 unit
of the drawn core to M2's drain, and `signoff/lna_core.toml` shows LVS
failing. `tests/faults/trim_bits_swapped.patch` swaps the gates of the
trim switches MS2 and MS3 between trim0 and trim1, in the schematic and
the drawing of lna_bias alike, and `signoff/lna_bias.toml` shows the trim
row failing at every corner. `tests/faults/low_power_inverted.patch`
feeds the nor that makes lna_bias's internal low-power enable with
low_power in place of its inverse, in the schematic and the drawing
alike, so the amplifier draws its full-power current with low_power high,
and the sign-off shows the idd_lp row failing on the power bench.

The reduction and fitting scripts under `rf/` and `scripts/netcap.py` have
their own tests under `tests/`. Among them, `rf/power.py` recovers known
settling times and the low-power current from a written supply waveform,
in both orders of the two edges' settling and with the edges swapped,
`rf/intermod.py` recovers known tone and IM3 amplitudes, `rf/absmax.py`
takes each terminal pair against its own limit from a written model card
(and the kit's own cards read 1.6 V for every pair), and netcap's
coupling pairs are held to a written extraction. The model's gain in both modes, its
rejection, IIP3 and its 1 dB point from the cubic across the tank in both
modes are held to their formulas on the compiled model, and the fits of
gt3 and of the low-gain shares to known answers that a factor of 2 would
miss. The tests cover both orders wherever a worst is picked, and missing
or garbled input, among them a tank tone with its drive and output
swapped, which the fit must refuse. `tests/test_bench_bias.py` shows
that the ac, noise, sparam benches and their low-gain and low-power
twins print no figure without the bench current, `tests/test_kit_devices.py` that the kit's rhigh and the bench
source make the expected thermal noise in .noise and that the schematic
MOS devices carry junction capacitance (36 fF on M1's drain at tt), and
`tests/test_netlist.py` that netlisting fails on a symbol that xschem
cannot find.

## 5. Receive chain

ribtune_rx is ribtune followed by its receive mixer, a current-mode
passive quadrature mixer with a 25 percent LO. It takes the 100 ohm
antenna port to I and Q baseband outputs at a low IF of 100 kHz to 1 MHz,
where the microcontroller's receiver filters and digitises its channel.
This is the mixer's first cut: its five leaves are first-cut transistor
schematics, the amplifier's three drawn blocks are simulated from their
extracted layouts as in its own sign-off, and the LO comes from four ideal
pulse sources (0 to vdd, 900 MHz, 25 percent, 30 ps edges).

```
 ribtune      Cx 1.4 pF           Cy 5 pF
 outp --20f--+--||-- mix_gm ---||--+                      +-- mix_tia (I) -- ip, in
             |     40u/0.13u       |-- mix_sw ------------+   RF 5k, CF 8p, CBB
 outn --20f--+--||-- 0.95 mA ---||-+   8 NMOS 22u         +-- mix_tia (Q) -- qp, qn
                    PMOS loads         l0 l90 l180 l270
                                           |
           lo_i lo_q lo_ib lo_qb -> mix_lo (NAND and driver a phase, gated by en)
           ibias_mix (50 uA)     -> mix_bias -> vbg, vbt, vcm
```

mix_gm is a pseudo-differential pair of the 40 um gates that the
amplifier's load stands for, AC-coupled through Cx and biased through
rhigh from a replica in mix_bias, so its 0.95 mA a side follows the
replica and not ribtune's output common mode. PMOS current sources load
its drains, whose common mode an error amplifier holds at the replica's
Vds, and Cy passes the signal current to the switches. The eight switches
of mix_sw are NMOS, because they need about half the width of PMOS
switches for the same on-resistance and so half the LO drive, and the
TIAs' PMOS input pairs suit a channel near vss. Each TIA input sits near
0.2 V, held below the output common mode by a small sink and a 5 kohm
resistor to vss, so the switches keep 0.37 V of overdrive and 61 ohm even at ss_cold.
mix_lo drives each phase's two switch gates through a NAND with en and
one inverter, with the pulse at the gates 24.1 to 24.7 percent of the
period at half swing, so I and Q never conduct together. Each mix_tia is a
two-stage Miller amplifier with feedback RF and CF (IF pole at 4 MHz),
CBB across its inputs and 10 pF from each input to vss for the LO's
common-mode charge. Each first-stage output has 0.38 pF of Miller
capacitance to its own output and 0.13 pF to the other side's, both behind
15.6 kohm zero resistors, so the common-mode loop is compensated by
0.51 pF while the differential loop sees 0.25 pF. Both loops were also
run at three cold crossings of the corner ranges (`doc/crossings.rst`,
record `doc/runs/tia_loop_crossings.txt`), where the common-mode margin
is 56.2 degrees at worst.

The rows of `signoff/ribtune_rx.limits.toml` at their worst corner are
given in the following table, from `signoff run signoff/ribtune_rx.toml`
as `.ci/run` ran it on a fresh clone on 2026-12-25, SIGNOFF OPEN with
rx_nf and mix_iip3 open. In every row the mixer's leaves are on their
schematics. rx_function also holds lna_core, lna_buffer and lna_bias
extracted and lna_input and lna_tank on their schematics, as do rx_nf's
amplifier part and rx_lo_leak's reverse transfer. The mixer-alone benches
drive the mixer from ribtune's output impedance at their corner
(`benches/zout.txt`, written by `make zout`).

| row | limit | worst | where | status |
|---|---|---|---|---|
| gain of a -60 dBm tone at f_LO + 1 MHz, whole chain enabled from rest, lower of I and Q (rx_function_tt) | at least 35 dB | 48.31 dB | tt | met |
| the same at every corner (rx_function) | at least 35 dB | 42.68 dB | ss_hot_bcs | met |
| mixer conversion gain at 1 MHz IF, lower of I and Q (mix_gain) | at least 20 dB | 23.39 dB | ss_hot_bcs | met |
| I to Q gain difference (mix_iq_gain) | at most 0.2 dB | 0.02 dB | ss_hot | met |
| departure of the I to Q phase from 90 degrees (mix_iq_phase) | at most 1.5 degrees | 0.45 degrees | ss_hot | met |
| I to Q gain difference over 20 mismatch samples (mix_iq_gain_mismatch) | at most 0.2 dB | 0.12 dB | tt sample 5 | met |
| I to Q phase departure over 20 mismatch samples (mix_iq_phase_mismatch) | at most 1.5 degrees | 0.37 degrees | tt sample 13 | met |
| double-sideband noise figure at 250 kHz IF (rx_nf) | at most 4.5 dB | 5.37 dB | ss_hot | open |
| out-of-band IIP3, tones at f_LO + 20 and + 39 MHz (mix_iip3) | at least 0 dBV | -3.49 dBV | tt | open |
| LO power back at the input port (rx_lo_leak) | at most -70 dBm | -210 dBm | ss_hot | met |
| the same over 20 mismatch samples (rx_lo_leak_mismatch) | at most -70 dBm | -155 dBm | tt sample 13 | met |
| phase margin of each TIA's differential loop (tia_pm) | at least 45 degrees | 64.88 degrees | ss_hot_bcs | met |
| phase margin of each TIA's common-mode loop, its switches open or one phase on (tia_cm_pm) | at least 45 degrees | 56.30 degrees | ss_hot_bcs | met |
| mixer supply current with the LO running (idd_mix) | at most 4 mA | 3.62 mA | tt | met |

The nominal LO leak is the simulator's floor, because every RF node meets
all four phases and their charge cancels in a symmetric circuit, so the
mismatch row is the figure that tells. The LO leak, I/Q balance and noise
transients are read by `rf/tonefit.py`, `rf/baseband.py`, `rf/leak.py` and
`rf/rxnoise.py`, whose tests recover known amplitudes and phases tightly
enough to see a factor of 2, swapped I and Q or a 5 degree slip, and fail on
missing or garbled input and on an oscillating output. The planted fault
`tests/faults/iq_phases_swapped.patch` swaps I and Q at mix_lo's inputs,
and the mixer bench then fails row mix_iq_phase at every corner.

The pins of the `ribtune_rx` subcircuit are those of ribtune with the
mixer's, as listed in the following table.

| pin | direction | description |
|---|---|---|
| inp, inn | input | RF input from a 100 ohm differential source, as for ribtune |
| ip, in, qp, qn | output | I and Q baseband, differential, common mode near 0.52 V at tt |
| ibias | input | 100 uA pushed in, ribtune's bias |
| ibias_mix | input | 50 uA pushed in, the mixer's bias |
| en | input | 1 enables both blocks, 0 turns both off and holds every LO phase low |
| low_gain, low_power, trim1, trim0 | input | ribtune's modes and trims |
| lo_i, lo_q, lo_ib, lo_qb | input | the four 25 percent LO phases at 0, 90, 180 and 270 degrees, 0 to vdd; each pin presents 40 to 46 fF |
| vdd, vss | supply | 1.08 to 1.32 V |

Every transient of the mixer starts from its operating point with phase 0
held, so the bias has settled at long steps, then runs the LO and its
tones for 200 ns of TIA settling (100 ns in rx_function, whose amplifier
first settles for 1 us from rest) and a window of 450 LO periods, half the
1 MHz IF period. `rf/baseband.py` reads the window by a least-squares fit
of DC and the known tones and refuses an output whose LO-period means
leave more than a tenth of the tone, which an oscillating loop would. The
IIP3 bench refers IM3 to the input by a 1 mV probe at f_LO - 1 MHz, on
IM3's image, which I and Q tell apart. rx_noise composes the noise figure
from a .noise of the amplifier and the gm stage at f_LO and its 3rd and
5th harmonics, a transient for the conversion and Z_BB, and a .noise of the
baseband with the switches held and Z_BB placed noiseless across each TIA,
and prints Z_BB with the noise gain. The following table gives the
benches, with their time from `doc/runs/run_times.txt`.

| bench | rows | what it runs | tt (s) | ss_cold (s) |
|---|---|---|---|---|
| rx_function | rx_function_tt, rx_function | whole chain from rest, -60 dBm at f_LO + 1 MHz | 636 | 625 |
| mixer | mix_gain, mix_iq_gain, mix_iq_phase, their mismatch rows, idd_mix | 5 mV at f_LO + 1 MHz, switch window, supply | 79 | 84 |
| mixer_iip3 | mix_iip3 | 100 mV tones at f_LO + 20 and + 39 MHz, 1 mV probe at f_LO - 1 MHz | 82 | 82 |
| rx_noise | rx_nf | .noise at f_LO, 3 f_LO and 5 f_LO, conversion and Z_BB, baseband .noise | 86 | 90 |
| rx_lo_leak | rx_lo_leak, rx_lo_leak_mismatch | mixer with no tone, then the amplifier's reverse ac | 12 | 12 |
| tia_loop | tia_pm, tia_cm_pm | Tian's method on both TIAs at their outputs, differential with phase 0 held, common mode with phase 0 and then phase 90 held | 7 | 9 |

The times were taken four calls at a time on an otherwise idle machine of
8 cores. mixer_iip3 exits non-zero there only because its row misses.
tia_loop's times are of its five loop runs, from a later `tclsh
scripts/record.tcl run_times` on a machine where the other benches took
1.8 to 3.0 times their recorded time. That run's record was not kept,
because its S-parameter reductions ran without the project's Python.

The mixer's supply is 3.62 mA at tt against its 4 mA row: mix_gm 1.92 mA
with mix_bias, the TIAs 0.83 mA and mix_lo 0.98 mA with the LO running.
The following are open or fall short of the plan on this first cut.

- rx_nf misses at ss_hot and ss_hot_bcs, and mix_iip3 at every corner.
  Both stand in `signoff/pending` with their figures.
- The mixer's input through Cx reads within 10 percent of the
  amplifier's load at four corners but 19 percent above it at ss_cold
  (c_ratio 1.19, bench mix_input), because the load's gate follows
  ribtune's output common mode and the AC-coupled gate does not
  (`doc/runs/mix_input.txt`). Against ribtune's 69 ohm output impedance
  at ss_cold (`benches/zout.txt`), the extra 12 fF is estimated to change
  its output by under 0.01 dB at 900 MHz.
- The LO edges at the switch gates are 59 ps at ss_hot against the
  plan's 50 ps, which the 4 mA row left no current for
  (`doc/runs/lo_drive.txt`).
- rx_function takes about 10.5 minutes a corner against its 5-minute
  aim, because every step of the extracted amplifier is taken at the
  steps that the LO's 30 ps edges force, and CI's time grows with it.
- The LO generator and the recorded checks of rx_noise's folding and
  composition are later work.

## 6. Documents

| file | contents |
|---|---|
| `doc/datasheet.md` | pins, conditions, every row at every corner with its source, corners, crossings, recorded figures, absolute maximum input, stability and start-up, curves, written by `make datasheet` |
| `doc/design_review.rst` | review findings R1 to R26 and the test or run covering each |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `doc/crossings.rst` | the crossings of the corner ranges, which bench stands for which block, and their results |
| `doc/runs/` | recorded runs outside CI, written by `make records`, with each bench's run time in `run_times.txt` |
| `doc/plots/` | gain and S11 (also in both gain modes), gain and noise figure in both power modes, noise figure, compression and rejection at the five corners (`make plots`), and the layouts of lna_core, lna_buffer and lna_bias (`make layout-png`) |
| `signoff/pending` | every row, part and fault not met or not built yet |

## 7. References

- J. J. Zhou and D. J. Allstot, "Monolithic Transformers and Their
  Application in a Differential CMOS RF Low-Noise Amplifier", IEEE Journal
  of Solid-State Circuits, 1998. Sections II to V.
- Liang, Wang, Lin, Wu and Lu, "Temperature Dependence of Q and Noise in
  Monolithic Transformer Fabricated in a Silicon-Germanium/BiCMOS
  Technology". Sections 2 to 4.
- IHP SG13G2 Process Specification, Rev. 1.2, Sections 2.1, 2.9 and 2.13.
