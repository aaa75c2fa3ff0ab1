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
 inp --Cc--[T1a]--+-- gp  +--------------+      [T2]  centre at vdd
                  |       |   lna_core   |  dp --+--+---- lna_buffer --- outp
            rhigh +-- rg  | M1 M2 pair   |  dn --+--|---- (NMOS SF) ---- outn
                  |       | M3 M4 casc.  |   Ct, Rd |         |
 inn --Cc--[T1b]--+-- gn  | M5 M6 replica|          |    mixer gate load
                          +--------------+
                    sp, sn -> Ls coils -> vss
 ibias -> lna_bias (en, trim1, trim0) -> rg, rd, vcas, vbn
```

An inductively degenerated cascode pair (M1 to M4) is series-tuned at its
gates by T1 and the coupling capacitors Cc. Its drains are loaded by T2,
whose centre sits at vdd, tuned by a differential cap_cmim Ct and damped by
an rppd resistor Rd across dp and dn, which common mode never sees. NMOS
source followers drive the mixer's gates. A replica of one pair finger (M5,
M6) carries the trimmed bench current and sets the pair's gate bias through
rhigh resistors.

## 1. Results

The table below gives the worst value of each row of the specification
over the five corners of the sign-off (the four locked corners and the
crossing ss_hot_bcs), from `signoff run signoff/ribtune.toml` (the
`make signoff` target) on 2026-12-23. In that run lna_core is simulated
from its extracted layout (capacitance only), and the other blocks from
their schematic netlists with the kit's passives, junction areas and
estimated wire loads for the wiring to the transformers and coils.

| row | limit | worst | where | source |
|---|---|---|---|---|
| gain of a -40 dBm tone, enabled from rest (function_tt) | at least 15 dB | 23.37 dB | tt | extracted core |
| the same at every corner (function) | at least 15 dB | 19.11 dB | ss_hot_bcs | extracted core |
| differential gain, 880 to 920 MHz | at least 15 dB | 18.23 dB | ss_hot_bcs | extracted core |
| noise figure at 900 MHz | at most 4.5 dB | 2.99 dB | ss_hot | extracted core |
| differential S11, 880 to 920 MHz | at most -8 dB | -13.8 dB | ss_hot_bcs | extracted core |
| common-mode rejection at 900 MHz | at least 20 dB | 35.6 dB | ss_hot_bcs | extracted core |
| the same over 30 mismatch samples | at least 20 dB | 39.7 dB | tt | extracted core |
| input 1 dB compression | at least -25 dBm | -17.7 dBm | ss_cold | extracted core |
| Rollett K, 0.1 to 10 GHz | above 1 | 124 | ff_cold | extracted core |
| supply current | at most 12 mA | 9.97 mA | tt | extracted core |
| model against transistors, gain at 900 MHz | at most 1 dB | 0.34 dB | ff_cold | model against extracted core |
| stretch: noise figure at tt | at most 3.5 dB | 1.81 dB | tt | extracted core |
| stretch: common-mode rejection | at least 30 dB | 35.6 dB | ss_hot_bcs | extracted core |

The sign-off ends SIGNOFF PASS, with `signoff/pending` empty. The drawn
core's own configuration, `signoff run signoff/lna_core.toml`, ends
SIGNOFF PASS in the same session: zero DRC errors, an LVS match, and the
core alone at 3.7 percent mirror error at tt and 9.0 percent at ss_hot
against the specification's 15 percent.

The Verilog-A model `model/ribtune.va` takes its parameters from block
benches at each corner and agrees with the transistors on gain at 900 MHz
within 0.10 to 0.34 dB. Two-tone IIP3 is recorded on the model only, from
+9.8 dBm at ss_hot_bcs to +15.4 dBm at tt. The model's 1 dB point lies
13.6 to 22.8 dB above the transistors' (-13 to -18 dBm from the p1db bench),
because the transistors compress at the drains and the followers, which
the model's cubic input term does not contain. The model's IIP3 covers
the input pair's cubic term only, so it is optimistic for the whole
amplifier.

The extraction leaves out the gate resistance. Each 5 um finger is
contacted at both ends, about 22 ohm as a distributed gate, so each
40-finger half carries about 0.6 ohm, which costs about 0.05 dB of noise
figure. The worst noise figure of 2.99 dB leaves 1.5 dB to the limit.

The transformer is what holds the rejection. The recorded run
`doc/runs/ac_uncoupled.txt` replaces T1 and T2 by uncoupled coils of 1.8L
at the same winding Q, and the rejection falls from 40.0 to 12.4 dB at tt
and from 35.9 to 9.4 dB at ss_hot (against `doc/runs/ac_coupled.txt`),
while the gain falls by 1.1 to 3.8 dB for the lower Q of the longer spirals.

Each block's shortest bench was also run at the crossings of the corner
ranges (`make crossings`, `doc/crossings.rst`, record
`doc/runs/crossings.txt`). One crossing missed the
gain row with the first tank, and is now a corner of the sign-off with its
own row. The datasheet `doc/datasheet.md` gives every row at every corner,
the recorded figures beside them, and the absolute maximum input of
-14 dBm, above which M3's drain passes the kit's 1.5 V at ff_cold.

![Gain and match at the locked corners](doc/plots/gain_s11.png)

The drawn core, two common-centroid rows of 5 um fingers in one guard
ring, is shown below (`make layout-png`).

![lna_core layout](doc/plots/lna_core_layout.png)

## 2. Getting started

The project needs the following tools on PATH, with the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`).

| tool | used for |
|---|---|
| signoff | the project's sign-off (`signoff run`, `signoff sim`), and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| xschem | netlisting the leaf schematics |
| OpenVAF | compiling the Verilog-A model for ngspice |
| Magic | drawing lna_core with the kit's device generator, and its extraction |
| KLayout, Netgen | DRC and LVS of the drawn core, run by signoff; KLayout's Python module for the layout picture |
| tclsh | run, netlist and layout scripts |
| Python 3 | S-parameter, noise and compression reduction and the model's fits (numpy, scikit-rf, matplotlib, pytest, at the versions pinned in `requirements.txt`) |

Two commands do all the set-up on a fresh machine. Both install the Python
packages, netlist the schematics and draw the core first.

```
make tt       # main job: every transistor bench at tt, then the results table
make check    # the tests, then the whole sign-off (what .ci/run calls)
```

Other targets are `make sim BENCH=ac CORNER=ss_hot` for one bench at one
corner while designing, `make layout` for build/layout/lna_core.mag and
.gds, `make model` for build/model/ribtune.osdi, `make records` for the runs kept in `doc/runs`, `make crossings` for
the crossing runs alone, and `make plots` and `make layout-png` for the
pictures in `doc/plots`.

## 3. Pins

The pins of the `ribtune` subcircuit are listed in the following table.

| pin | direction | description |
|---|---|---|
| inp, inn | input | RF input from a 100 ohm differential source, AC-coupled inside |
| outp, outn | output | follower outputs into the mixer's gates, DC-coupled, common mode 0.48 V at ss_cold to 0.77 V at ff_cold (model.fit_vocm_v in the sign-off) |
| ibias | input | 100 uA pushed in by the microcontroller's bias source |
| en | input | 1 enables, 0 leaves under 1 uA from vdd (0.68 uA at ff, 85 C, 1.08 V, function bench in `doc/runs/crossings.txt`) |
| trim1, trim0 | input | pair current 0.75, 0.875, 1.0 and 1.125 of nominal for codes 0 to 3, set by the ratio of the trim legs, with code 2 nominal |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

## 4. Verification

Each locked row has one bench, a plain ngspice deck under `benches/` that
includes `spice/ribtune.spice` and the shared fixture. The fixture feeds
the input through two 50 ohm resistors from a balanced source centred on
vss, loads each output with one sg13_lv_nmos mixer gate (40 um in 8
fingers) and 20 fF of wire, and drives en and the trims through 1 kohm with
1 ns edges.

| bench | analysis | figures |
|---|---|---|
| function | 1.2 us transient from rest, en at 10 ns, tone at 1 us | gain_db, idd_ma, idd_off_ua, settle_mv |
| ac | AC, differential, common-mode, then supply ripple drive | gain_min_db, cmrr_db, gain_imbalance_db, phase_error_deg, supply_dm_db, supply_cm_db |
| noise | .noise at 900 MHz, source at 290 K | nf_db |
| sparam | four-port .sp, 0.1 to 10 GHz, reduced with scikit-rf | s11_max_db, k_min, k_cm_min, mu_min, sdd21_900_db |
| p1db | stepped tone from the settled bias, -30 to -6 dBm in 2 dB steps of 20 periods | ip1db_dbm, m3_vds_peak_v, sink_vds_min_v |
| xfmr | AC on the passive models | q_900, k_900, srf_ghz |
| ac_uncoupled | ac bench with T1 and T2 split into uncoupled coils | gain_min_db, cmrr_db |
| ac_imbalance | ac bench with each transformer's windings 2 percent apart in L and 5 percent in R, both signs | cmrr, gain imbalance, phase error, gain and supply figures of each sign |
| model | command bench `benches/model.tcl`: block benches at the run's corner, fit, then the transistors and the model through one source, load and gain measure | gain_error_db, gain_transistor_db, gain_model_db, model_cmrr_db, iip3_dbm, model_ip1db_dbm, model_nf_db, transistor_nf_db, fit_* |
| curves, curves_uncoupled | AC and .noise sweeps for `make plots`, with transformers and with uncoupled coils | curve_points |
| core | DC on the extracted lna_core alone (`signoff/lna_core.toml`) | mirror_error_pct |
| netcap | extracted capacitance of gp and gn, sp and sn, dp and dn (`signoff/lna_core.toml`) | cap_*_ff, cap_*_diff_pct |

Every small-signal bench prints its operating-point supply current and
V(vcas), and writes no figure outside its window. The function bench
prints no gain unless both gates are within 1 mV of rg at 0.9 us. The
compression point is taken on the output against the source voltage,
never on the pin gain, and the sweep must reach 3 dB past it.

The sparam bench also prints the Rollett factor of the common-mode block
(k_cm_min) and the Edwards-Sinsky mu of the differential block (mu_min),
because differential K shows only differential stability. The lowest
common-mode K is 3.7 at ff_cold with the extracted core. The ac bench's
supply figures are the ripple on vdd that reaches the differential and
the common-mode output. T2's centre sits at vdd, so the ripple reaches the
output common mode almost unattenuated (-2.5 dB at tt), and the
differential part, -47 dB at tt with the extracted core, comes from the
core's asymmetry and, over the 30 mismatch samples
(`doc/runs/ac_mismatch.txt`), from mismatch.

The model `model/ribtune.va` is compiled by `make model` with OpenVAF. It
has an input resistance rin across the pins, an input-referred white noise
voltage vn, a differential transconductance gm1 v - gm3 v^3 into a parallel
R, L, C tank, a follower gain af, and a common-mode path gmc into Rc in
series with Lc. The model bench fits rin, gm1 and gmc at 900 MHz on the
input network with the core and bias (drains held at vdd), gm3 from a
stepped tone against the pin voltage, the tank from its impedance across
877.5 to 922.5 MHz with the buffer and the biased core as its load, af on
the buffer into the mixer load, and vn from .noise of the whole amplifier.
It composes those blocks in its own decks, never through
`spice/ribtune.spice`, so a slip in the top moves the transistor gain and
not the model's.

Three faults are planted, each a patch applied to a copy.
`tests/faults/t2_reversed_dots.patch` reverses T2's secondary, so
differential current sees (1-k)L, the tank tunes near 2.7 GHz, and the
sign-off shows the gain row failing.
`tests/faults/input_sources_crossed.patch` swaps sp and sn on the top's
lna_input instance, so each gate's Cg and coil land on the other half's
source. The blocks are unchanged, the whole amplifier's gain moves by 2 to
17 dB, and the sign-off shows the model row failing.
`tests/faults/m1_finger_on_m2_drain.patch` takes the drain of one M1 unit
of the drawn core to M2's drain, and `signoff/lna_core.toml` shows LVS
failing.

The reduction and fitting scripts under `rf/` and `scripts/netcap.py` have
their own tests under `tests/`, the model's gain and IIP3 are held to their
formulas on the compiled model, with known answers, both orders wherever a worst is
picked, and missing or garbled input. `tests/test_bench_bias.py` shows
that the ac, noise and sparam benches print no figure without the bench
current, `tests/test_kit_devices.py` that the kit's rhigh and the bench
source make the expected thermal noise in .noise and that the schematic
MOS devices carry junction capacitance (36 fF on M1's drain at tt), and
`tests/test_netlist.py` that netlisting fails on a symbol that xschem
cannot find.

## 5. Documents

| file | contents |
|---|---|
| `doc/datasheet.md` | pins, conditions, every row at every corner with its source, corners, crossings, recorded figures, absolute maximum input, stability and start-up, curves, written by `make datasheet` |
| `doc/design_review.rst` | review findings R1 to R15 and the test or run covering each |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `doc/crossings.rst` | the crossings of the corner ranges, which bench stands for which block, and their results |
| `doc/runs/` | recorded runs outside CI, written by `make records`, with each bench's run time in `run_times.txt` |
| `doc/plots/` | gain and S11, noise figure, compression and rejection at the four locked corners (`make plots`), and the layout of lna_core (`make layout-png`) |
| `signoff/pending` | every row, part and fault not met or not built yet |

## 6. References

- J. J. Zhou and D. J. Allstot, "Monolithic Transformers and Their
  Application in a Differential CMOS RF Low-Noise Amplifier", IEEE Journal
  of Solid-State Circuits, 1998. Sections II to V.
- Liang, Wang, Lin, Wu and Lu, "Temperature Dependence of Q and Noise in
  Monolithic Transformer Fabricated in a Silicon-Germanium/BiCMOS
  Technology". Sections 2 to 4.
- IHP SG13G2 Process Specification, Rev. 1.2, Sections 2.1, 2.9 and 2.13.
