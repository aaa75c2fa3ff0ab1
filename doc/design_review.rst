.. ==========================================================================
.. design_review.rst  review findings and the runs that cover them
.. ==========================================================================

ribtune design review
=====================

1. Result
---------

The plan was reviewed before any design work by readers who had only the
requirements and the plan. Each finding below has a failing case worked
through by hand calculation, and the plan was fixed before the circuit was
drawn. No requirement was eased. The gain step was reviewed the same way
before it was built (R16 to R20), and the supply rejection, the kit's
safe operating limits, the low-power mode and the receive mixer before
they were built (R21 to R25). R26 was found later, in simulation of the
built mixer. The table gives the failing case, its
severity, the fix and the test or run in this project that covers it.
Figures named below come from ``signoff run signoff/ribtune.toml`` with
lna_core, lna_buffer and lna_bias extracted unless a record is named, and
those of R21 to R26 on the receive mixer from ``signoff run
signoff/ribtune_rx.toml``, with the mixer's leaves on their schematics. The
figures of R1 to R20 were taken before the core's routes were redrawn
and the low-power mode added, and the datasheet gives the present ones.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The common-mode rejection estimate ignored the rppd damper across
       dp and dn, which common mode never sees. 35 dB at tt was really
       26 to 30 dB for T2 of 6 to 8 nH.
     - serious, costs margin
     - Rejection budgeted as 20 log10(6.8 Q_L) plus the input term. T2 is
       5 nH per winding with the damper across dp and dn. The loaded Q is
       5.4 at tt, not the plan's 2.5 to 3, because the pair's gm is 40 mS
       per half rather than 58 mS (design notes, F11 and F12), and the
       rejection is 35.6 dB at the worst corner with the drawn blocks.
     - ``ac.cmrr_db`` at every corner (row cmrr) and over 30 mismatch
       samples (row cmrr_mismatch), and the recorded uncoupled-coil
       comparison in ``doc/runs/ac_uncoupled.txt``.
   * - R2
     - Damping T2 by a lower inductance instead of a resistor leaves the
       gain at 920 MHz near 11 to 15 dB at ss_hot with MIM wcs.
     - serious, blocks the gain row
     - Dropped. Damping is the rppd resistor Rd in lna_tank only.
     - ``ac.gain_min_db`` at ss_hot with cap wcs (row gain), and the
       crossings with bcs and wcs passives (``doc/runs/crossings.txt``).
       The crossing with bcs passives missed at first and is now the
       locked corner ss_hot_bcs, where the row gain holds (design notes,
       F12).
   * - R3
     - The follower output sits near 0.26 V at ss_cold, so a sink with a
       Vdsat of 0.1 V leaves saturation in the troughs of a 0.18 V swing.
     - serious, costs P1dB margin
     - Followers M7 and M8 at 180 um (gm/Id of 15 at tt and 19 at
       ss_cold), sinks M9 and M10 at 600 um by 0.3 um (2 Id/gm of 0.07 V
       at ss_cold). The output common mode is 0.48 V at ss_cold and
       0.77 V at ff_cold.
     - ``p1db`` at ss_cold, recorded in ``doc/runs/p1db_ss_cold.txt``, and
       at every corner in CI (row ip1db), with the sinks' lowest Vds in
       the step of the 1 dB point (``p1db.sink_vds_min_v``).
   * - R4
     - DC blocks on the input ports leave inp and inn floating, and
       ngspice falls back silently to a transient operating point.
     - serious, a wrong bias can pass unseen
     - DC blocks only at the S-parameter output ports. Every source gives
       inp and inn a DC path through 50 ohm. Every small-signal bench
       prints its operating-point supply current and V(vcas) and writes
       no figure outside the window 6 to 14 mA, vdd - 50 mV to vdd + 10 mV.
     - ``tests/test_bench_bias.py``: ac, noise and sparam with the bench
       current removed print no figure.
   * - R5
     - With 40 kohm of gate bias and 10 pF the gates are still 20 to 50
       percent short of their bias when the function bench measures.
     - serious, idd can pass falsely
     - rhigh of 3.5 kohm (R1, R2), Cc of 10 pF with T1 sized to include it,
       and the function bench prints no gain unless the gates are within
       1 mV of rg at 0.9 us.
     - ``function`` at every corner (rows function, function_tt, idd), and
       trim code 0 at ss_cold in ``doc/runs/function_ss_cold_code0.txt``.
   * - R6
     - A 1 dB point taken on the pin gain hides the input pair's
       compression, because the pin voltage follows it.
     - serious, ip1db could pass falsely
     - ip1db is taken on the output against the source voltage.
     - ``tests/test_rf_compress.py``, known answer of a compressing input
       stage in both definitions.
   * - R7
     - The crossings tied the kit's res and cap corners to the devices, so
       ss devices with bcs passives were never run.
     - costs margin
     - Crossing table with both passive extremes and both metal_r ends.
     - ``make crossings``, recorded in ``doc/runs/crossings.txt`` with the
       extracted core. The one miss is mended and kept as a row (design
       notes, F12), and the crossings are described in
       ``doc/crossings.rst``.
   * - R8
     - Overdrive past P1dB takes the cascode past the kit's 1.5 V.
     - costs reliability margin
     - The p1db sweep ends at least 3 dB past the 1 dB point and prints
       M3's peak Vds at each step.
     - ``p1db.m3_vds_peak_v``, printed at every corner in CI, and the
       absolute maximum input of -12 dBm in the datasheet.
   * - R9
     - A wide pair in 2 um fingers extracts to 1,100 to 2,000 devices, and
       a transient then takes 15 to 38 minutes.
     - serious once the core is drawn
     - Pair of 200 um per half in 5 um fingers with a cap_cmim across gate
       and source, 1.2 us transients at most.
     - The extracted core has 198 devices, and with lna_buffer (100) and
       lna_bias (74) drawn the whole set has 372. Each bench's run time on
       one core at tt and ss_cold with the three blocks extracted is
       recorded in ``doc/runs/run_times.txt``.
   * - R10
     - The replica carries no copy of Ls's DC resistance, so the pair runs
       a few percent below N times the replica current.
     - minor
     - Error stated. The pair is 40 fingers against one replica finger.
       At tt the pair runs at 3.83 mA, 3.7 percent below 40 times the
       replica's 99.4 uA, and 8 percent below at ss_hot (operating point
       of the ac bench).
     - Row mirror of ``signoff/lna_core.toml`` (``core.mirror_error_pct``,
       the extracted core alone), 3.7 percent at tt and 9.0 percent at
       ss_hot against the specification's 15 percent.
   * - R11
     - The ac deck pushes the bench current into ibias and reads
       ``v(xdut.vcas)``, which a behavioural model has neither of, so the
       model could never run through it.
     - serious, the model row can never be met
     - Source, mixer load and gain measure shared by one include, the
       model's deck terminating its unused pins and checking its own
       operating point.
     - The model bench (row model at every corner), whose transistor run
       keeps the ac bench's bias window and whose model deck terminates
       ibias, en and the trims and checks the outputs' common mode, and
       ``tests/test_model_bench.py``. The model fault (input sources
       crossed in the top) fails the row.
   * - R12
     - A cubic term from a DC sweep of the gate voltage, against a linear
       term taken at the pins, reads IIP3 about 5 dB high.
     - serious, a recorded figure right only by chance
     - gm3 from a stepped tone at 900 MHz against the pin voltage, an
       input resistance in the model, and the model's 1 dB point printed
       beside the p1db bench's.
     - The model bench's ``iip3_dbm`` and ``model_ip1db_dbm`` beside
       ``p1db.ip1db_dbm`` in the datasheet, and ``tests/test_model_va.py``,
       which holds the compiled model's IIP3 to its cubic term. The model
       now also has a cubic across its tank, fitted where the drains and
       followers compress, and the row model_ip1db holds its 1 dB point
       within 2 dB of the transistors' in both modes (0.52 dB at worst),
       so its IIP3 stands for the whole amplifier.
   * - R13
     - No block bench carries the core's own drain capacitance and output
       conductance, so the model's tank resonates about 15 MHz high.
     - costs margin on the model row
     - The tank block is loaded by the biased core with its gates at AC
       ground.
     - The model row at every corner, 0.04 to 0.31 dB. The tank block
       carries the biased core, and its fit runs over 877.5 to 922.5 MHz
       (design notes, F16).
   * - R14
     - A 5 um finger of silicided poly has about 22 ohm of distributed
       gate resistance, 0.6 ohm for a 40-finger half, and the
       capacitance-only extraction leaves it out.
     - minor
     - Every finger is contacted at both ends. The resistance is stated
       per half beside the extracted noise figure, with its cost of about
       0.05 dB.
     - The noise figure's margin at the worst corner (3.00 dB at ss_hot
       against 4.5 dB), stated in the README beside the gate resistance.
   * - R15
     - 40 times the replica's current plus 15 percent is 9.2 mA for the
       pair and 11.5 mA in all. p1db on a finger-split core already took
       188 s at tt.
     - minor
     - 11.5 mA stated. p1db starts at -30 dBm with 12 periods a step from
       a settled first step and still ends at -8 dBm, at least 3 dB past
       the 1 dB point at every corner.
     - ``doc/runs/run_times.txt``, each bench at tt and ss_cold on one
       core with the three blocks extracted.
   * - R16
     - The low-gain noise figure at the slow hot corners reaches 9.5 to
       10.4 dB with a step near 13 dB, because the noise after the split
       is referred through the lost gain and the split adds partition
       noise of its own.
     - serious, the row as first drafted fails
     - The step is aimed near 11 dB (MG at 280 um, design notes, F18),
       and the row nf_low holds the noise figure to 12 dB.
     - ``noise_low.nf_db`` at every corner (row nf_low), 8.32 dB worst at
       ss_hot. Before the core was redrawn, noise_low ran on the schematic
       at ss_hot_bcs and gave 7.92 dB (record
       ``doc/runs/noise_low_schematic.txt``).
   * - R17
     - M3 drives the tank while MG drives vdd, so the width ratio alone
       does not set the step, and a model block fitted with shorted
       drains misses the low-gain gain by 0.7 to 1.0 dB.
     - costs margin on the step window and the model row
     - MG sized from an ac run at tt, not from the width ratio (design
       notes, F18). The model has the pin low_gain, with the shares of
       the pair's current fitted on block 1 in low gain and the tank
       fitted on block 2 in both modes, so M3's low-gain output
       resistance is in the low-gain tank.
     - ``ac.gain_step_db`` at every corner (row gain_step), 10.51 dB at
       ss_hot to 11.74 dB. The model bench's ``gain_error_db`` is the
       larger of the two modes' errors (row model), 0.03 dB at worst in
       low gain and 0.31 dB in high gain, and it prints the model's
       step beside the transistors' (``step_model_db``,
       ``step_transistor_db``).
   * - R18
     - x1 rises in low gain, so the pair carries more current than the
       replica sets, and the supply current rises with it.
     - costs margin on the 12 mA limit
     - Row idd_low at tt from the switch bench's transient. The supply
       rises from 9.97 mA to 10.36 mA at tt, 4 percent rather than the
       9 to 13 percent first estimated, so the mirror row's full
       15 percent on the 7.7 mA pair would still leave the low-gain
       supply near 11.6 mA.
     - ``switch.idd_low_ma`` at tt (row idd_low), 10.36 mA, with
       ``switch.idd_high_ma`` of 9.98 mA beside it.
   * - R19
     - An undecoupled steer follows x1's common mode through MG's gate
       capacitance, so the common mode bypasses the split and the
       low-gain rejection falls.
     - costs margin on cmrr_low
     - steer is decoupled to vss by a 60 um square cap_cmim (5.4 pF) in
       lna_bias, driven by an 8 um PMOS and a 4 um NMOS that settle it
       within the switch bench's 20 ns. gmc has its own low-gain share
       (share_cm), fitted on block 1 with low_gain high.
     - ``ac.cmrr_low_db`` at every corner (row cmrr_low), 34.4 dB worst
       at ss_hot_bcs, and ``switch.settle_ns`` (row switch), 15.6 ns
       worst at ss_hot. The model bench prints the model's low-gain
       rejection beside the transistors' (``model_cmrr_low_db``,
       ``cmrr_low_transistor_db``), 1.7 dB below them at worst.
   * - R20
     - The core had no vdd pin for MG's drains and no steer pin.
     - minor
     - lna_core's pins are gp gn sp sn dp dn vcas steer rg rd vdd vss,
       and the core-alone bench holds steer at vss.
     - LVS of the redrawn core in ``signoff/lna_core.toml`` (match), and
       the row mirror on the core alone, 3.7 percent at tt. The planted
       fault ``tests/faults/steering_drains_on_tank.patch`` joins MG's
       drains to dp and dn and fails row gain_step.
   * - R21
     - The receive mixer's transient benches as first drafted cannot fit
       the sign-off's time.
     - serious, several rows could not be run as defined
     - Bias settles with the LO held still, the LO and tones run only for
       the TIAs' settling and half an IF period, read by a least-squares
       fit, and the mismatch rows take 20 samples.
     - Every mixer transient starts from its operating point with phase 0
       held, runs 200 ns of TIA settling and a 450-period window (half the
       1 MHz IF), and is read by ``rf/tonefit.py`` through
       ``rf/baseband.py`` (``tests/test_rf_tonefit.py``,
       ``tests/test_rf_baseband.py``). rx_function settles the amplifier
       for 1 us at long steps, then 100 ns and the same window. Times are
       in ``doc/runs/run_times.txt``: every mixer bench is under 3 minutes
       at ss_cold (84 s for the mixer bench), while rx_function takes about
       10.5 minutes a corner, over its 5-minute aim (design notes, F53). Rows rx_function_tt
       and rx_function hold.
   * - R22
     - The mixer's gain budget missed its own row at the slow hot corners.
     - serious, mix_gain fails there
     - About 10 mS of gm, RF near 5 kohm, PMOS current-source loads and a
       worst-corner target of 21.5 dB.
     - mix_gm draws 0.95 mA a side into PMOS loads with a common-mode loop
       (9.3 mS at the gate at tt), RF is 5 kohm. Row mix_gain at every
       corner, 23.39 dB worst at ss_hot_bcs and 25.40 dB at tt (mixer bench,
       sign-off run of 2026-12-25).
   * - R23
     - The mixer's switches had about 0.1 V of overdrive at ss_cold, and
       the drafted way to lower the channel was reversed.
     - serious, a weak or dead mixer at ss_cold
     - At least 0.2 V of switch overdrive at every corner, a DC current
       drawn out of each TIA input, and a bias window on the overdrive.
     - NMOS switches with their channel held near 0.2 V by a sink and a
       5 kohm resistor from each TIA input to vss. The mixer bench prints
       the on switches' overdrive and resistance with phase 0 held and
       gives no figure outside 0.2 to 0.8 V and 20 to 100 ohm: 0.37 V and
       61 ohm at ss_cold, 0.55 V and 41 ohm at tt.
       Rows mix_gain and rx_nf count the sinks' noise.
   * - R24
     - The low-power mode as drafted overran its current row, because
       about 1.2 mA of the trial's supply did not scale with the bench
       current.
     - serious, idd_lp fails at tt
     - A tt operating point at 40 uA and 100 uA showed no single branch
       that fails to scale: the pair's ratio to the replica rises from
       38.7 to 45.9 at the lower current (design notes, F31). The
       replica share is set from nf_lp at ss_hot (0.4 of full power),
       and the supply row is met by cutting the sink reference to 0.5
       (F32), with ip1db_lp checked.
     - ``power.idd_lp_ma`` at tt (row idd_lp), 4.79 mA, and
       ``noise_lp.nf_db`` at every corner (row nf_lp), 4.32 dB worst at
       ss_hot, about 0.13 dB under the limit once the gate resistance is
       counted, with ``p1db_lp.ip1db_dbm`` (row ip1db_lp) at -20.6 dBm
       worst. The planted fault ``tests/faults/low_power_inverted.patch``
       fails row idd_lp.
   * - R25
     - The drafted chain noise left out the TIAs' noise gain, and its
       budget figures were off by about two.
     - serious, rx_nf could pass falsely near its limit
     - Z_BB measured with the LO running and placed noiseless across each
       TIA's inputs in the .noise run, with the noise gain printed.
     - Bench rx_noise measures Z_BB at 2 MHz in its transient, places it
       as a noiseless resistor across each TIA's inputs in the .noise run
       with the switches held, and prints it with the noise gain
       (Z_BB 2.4 kohm and a noise gain of 5.2 at tt). Row rx_nf is met at three corners and stands open at
       ss_hot and ss_hot_bcs (``signoff/pending``). The recorded checks of
       the harmonic folding and of the whole composition against a
       transient noise run are not built yet.
   * - R26
     - The TIAs' common-mode loop had no margin and grew near 22 MHz at
       ss_cold.
     - serious, oscillating outputs
     - Cross-coupled Miller capacitors, 15.6 kohm zero resistors, 1 um
       mirror.
     - Row tia_cm_pm, 56.3 degrees at ss_hot_bcs.
