.. ==========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ==========================================================================

ribtune design notes
====================

1. Failures met on the first cut
--------------------------------

Each failure below was seen in a simulation of the first cut and is
mended in the committed circuit or bench.

.. list-table:: Design failures
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F1
     - Replica current 72 uA at ss_hot and 91 uA at tt instead of 100 uA,
       so the pair ran 25 percent low at ss_hot.
     - The PMOS mirror in lna_bias (8 um by 1 um) needed 0.9 V of Vsg, and
       its diode pulled the trim legs into triode.
     - MP0 to MP4 widened to 48 um in 8 fingers, about 0.5 V of Vsg.
   * - F2
     - Follower sinks at 1.36 mA instead of 1 mA, and the trimmed current
       moved by several percent between corners.
     - DIBL in the 0.3 um and 0.5 um mirrors: the bench-current diode sat
       at 0.3 V of Vds and its copies at 0.6 V or more.
     - Trim mirror at 1 um length, and a separate sink reference (MB4,
       MP3, MP4 into diode MK0 of the sinks' length).
   * - F3
     - Gain at 920 MHz of 14.9 dB at ss_hot with cap wcs.
     - The tank was centred at 885 MHz at tt, and the wcs MIM spread moved
       it to 845 MHz.
     - Ct reduced to 38 um square and the damper Rd lengthened to 6.5 um,
       so the tank sits near 910 MHz at tt. The worst gain is now 18 dB.
   * - F4
     - The function bench started enabled, not from rest.
     - The en source had a DC value, which ngspice used for the operating
       point of the transient.
     - The fixture's en source has only its pulse, whose first value is
       en_start.
   * - F5
     - The ac bench printed its figures even with the bias outside its
       window.
     - Its measures carried the figures' names, and ngspice prints every
       measure.
     - Measures renamed, so that only the closing echo lines carry figure
       names.
   * - F6
     - The noise figure read 0.2 to 0.4 dB high.
     - ngspice 45 takes a resistor's instance temp as an offset on 300.15 K
       for noise, so temp=16.85 put the source resistors at 317 K.
     - temp=-10.15, held to 290 K at -40, 27 and 85 C by
       tests/test_kit_devices.py.
   * - F7
     - Gate-bias resistors of 5.5 kohm at 27 C.
     - rhigh's head resistance was left out of the first estimate.
     - R1 and R2 shortened to 1.45 um, 5.0 kohm at tt, and then to 1.0 um
       by F9.
   * - F8
     - With T2's dots reversed, the amplifier oscillates in common mode at
       3.6 GHz with 1.1 V peak to peak on dp, and the function bench runs
       five times longer.
     - The common mode then sees (1+k)L, a tank with no damper, since Rd
       sits across dp and dn only.
     - None needed in the product, whose common mode sees (1-k)L. The
       function bench prints no gain when the gates are not settled. The
       planted fault is aimed at the gain row (the ac bench), because the
       function bench on the extracted core is slow and the faulty tank
       oscillates.
   * - F9
     - With trim code 0 at ss_cold the gates were 0.76 mV short of rg at
       0.9 us, against the function bench's 1 mV bound.
     - The slow pole is the replica's 1/gm plus half of rhigh, into both
       gates' Cc and Cgs. At code 0 the replica's gm is lowest, and rhigh is
       highest when cold at res wcs.
     - R1 and R2 at 1.0 um (3.5 kohm at tt). The same case settles to
       0.14 mV, and the noise figure rises by 0.05 dB.
   * - F10
     - 16 uA from vdd with en low at ff, 85 C, 1.08 V, against the pin
       table's 1 uA.
     - The followers' gates sit at vdd through T2, so they carried the
       off-state leakage of the 600 um sinks.
     - PMOS supply switch M14 on the follower drains, off when en is low,
       with a 1.35 pF cap_cmim decoupling. 0.69 uA in the same case, and
       about 25 mV of drop at tt.
   * - F11
     - The loaded Q of T2 is 6.5 at tt (differential tank impedance of
       480 ohm at 932 MHz, 143 MHz wide), against the plan's 2.5 to 3.
     - The plan's gain estimate took 58 mS per pair half. The 200 um pair
       gives 40 mS at 3.83 mA, so 21 dB needs about 240 ohm per half, and
       with 6.3 nH per half that is a Q of 6.5. A Q of 3 would leave about
       14 dB at tt.
     - Kept, since every gain row holds at every locked corner with 2.8 dB
       of margin and the rejection gains by it. The narrower tank made
       the crossings with bcs and wcs passives the cases to watch, and one
       of them missed (F12).

2. Failures met closing the corners
-----------------------------------

Each failure below was seen at a crossing of the corner ranges or in a
recorded figure, and is mended in the committed circuit.

.. list-table:: Design failures at the crossings
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F12
     - Gain of 14.6 dB at 880 MHz with ss devices at 85 C and 1.08 V,
       bcs resistors and capacitors and metal_r = 1.32, against the
       specification's 15 dB. The same crossing gave 15.8 dB in the
       function bench.
     - The tank peaked at 930 MHz at tt with a loaded Q of 6.5. The bcs
       MIM moved the peak to 970 MHz, the bcs rppd lowered the damper, and
       the hot winding at the highest metal resistance lowered T2's Q, so
       880 MHz sat 3.5 dB below the peak.
     - T2 raised to 5 nH per winding with Ct at 32 um square, so the tank
       has more impedance at a lower loaded Q (559 ohm across dp and dn at
       912 MHz, Q of 5.4 at tt). The worst gain at that crossing is now
       18.2 dB with the extracted core (``doc/runs/crossings.txt``), and
       the crossing is kept as the corner ss_hot_bcs, now one of the
       specification's locked corners, where the row gain holds.
   * - F13
     - Common-mode Rollett K of 0.33 near 8.4 GHz at ff_cold, with
       common-mode Scc21 of 10 dB there (0.67 at 10 GHz before F12).
     - Common mode sees (1-k)L at the drains, which resonates with the
       drain, follower and wire capacitance near 8 GHz. The damper across
       dp and dn carries no common-mode current, so only the winding
       resistance damps that resonance.
     - Rd split into two halves, Rd1 and Rd2, whose centre returns to vss
       through an 18 um cap_cmim (Cm, about 0.5 pF). Differential current
       never reaches Cm. At 8 GHz it puts a quarter of Rd across the
       common mode, and at 900 MHz it is about 350 ohm in series, far above
       the common-mode load. With the extracted core the lowest common-mode
       K is 3.7 at ff_cold and 3.4 at the fast crossing with wcs passives
       (``doc/runs/crossings.txt``), and the rejection is unchanged.

3. Failures met drawing the core
--------------------------------

Each failure below was seen in the extraction or the LVS of the drawn
core and is mended in ``layout/lna_core.tcl``.

.. list-table:: Design failures in the layout
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F14
     - 52 fF from gp to x1p in the extraction, a Miller capacitance that
       the schematic did not have.
     - The gate ring that ties both ends of every finger runs beside the
       unit's outer diffusion strips, about 1.26 fF along each strip, and
       the input row first had its drains on those strips.
     - The input row takes its sources on the outer strips and its drain
       on the middle one. gp to x1p is now 5.7 fF, and the ring adds
       about 52 fF from gate to source instead, small beside Cg1.
   * - F15
     - x1p shorted to sp in a rebuilt layout, and LVS failed.
     - Magic's load reads a .mag left by an earlier run and the script
       then drew over it.
     - The script and the Makefile delete the old outputs before
       drawing.

4. Failures met building the model
----------------------------------

Each failure below was seen in the model bench and is mended in
``benches/model.tcl`` or ``rf/model_fit.py``.

.. list-table:: Design failures in the model
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F16
     - The fitted tank missed the transistors' impedance at 900 MHz by up
       to 0.44 dB, and at ss_hot it failed the fit's own 5 percent misfit
       bound.
     - The tank peak moves from 870 to 958 MHz over the corners, and a
       fit centred on the peak weighted points far from the band.
     - The R, L, C fit runs over 877.5 to 922.5 MHz, where it misses the
       impedance by 0.01 dB or less.
   * - F17
     - The model's 1 dB point lay 14 to 23 dB above the p1db bench's.
     - The input block compresses by only 0.2 percent at -12 dBm. The
       amplifier compresses at the drains and followers, which the model
       has no term for.
     - None in the model, whose specification names a cubic term only.
       gm3 is fitted over -32 to -12 dBm, below where fifth-order terms
       show, and the datasheet states that the model's IIP3 covers the
       input pair alone. The cubic and fifth-order terms across the tank
       that followed (F24, F37) replaced that caveat.


5. Failures met building the gain step
--------------------------------------

Each failure below was seen while the steering cascodes MG1 and MG2 were
added to lna_core and drawn, and is mended in the committed schematic or
layout script.

.. list-table:: Design failures in the gain step
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F18
     - With MG1 and MG2 at 460 um (2.3 times M3) the ac bench gave a step
       of 14.7 dB at tt on the schematic, above the specification's 14 dB.
     - The sizing estimate put the tank's share of the pair current at
       0.18 to 0.2 for a 1:3 split and read that as a step of 12.6 to
       13.1 dB, but a share of 0.18 is a step of 14.7 dB. MG also takes
       more than its width ratio, because its drain sits at vdd while M3
       drives the tank.
     - MG sized from an ac sweep at tt over 240 to 300 um (10.7 to
       12.0 dB). 280 um in 14 fingers of 20 um (1.4 times M3) gives
       11.6 dB at tt on the schematic and 11.5 dB with the extracted core.
   * - F19
     - 60 Metal2 spacing errors (M2.b) at MG's source and drain ties in
       the first drawing of the steering row.
     - Each 20 um strip takes two via2 pads 0.45 um apart on a 0.2 um
       Metal2 strip, which left 0.15 um notches between them.
     - The strap tie fills Metal2 across its via2 pads.
   * - F20
     - dp read 0.9 fF above dn in the extraction (0.83 percent, against
       0.06 percent before the steering row).
     - The Metal5 risers that carry x1p and x1n up to MG's sources ran
       0.4 um beside the drain twist's jumper, which is dp on both sides.
     - The risers moved to 1.5 um from the jumper. dp and dn now agree
       within 0.015 percent.

6. Failures met drawing the buffer and bias, and fitting both modes
-------------------------------------------------------------------

Each failure below was seen while lna_buffer and lna_bias were drawn and
the model was given its low-gain mode and its cubic across the tank, and
is mended in the committed schematic, layout script, bench or fit.

.. list-table:: Design failures in the drawn buffer and bias and the model
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F21
     - The trim row missed at ss_cold, 11.9 percent against 10 percent, on
       the schematic and the first drawing of lna_bias alike.
     - The trim legs' drains sit two switch drops below pg, while MB0's
       Vds is its own Vgs, so the legs' Vds followed vdd (0.24 V at
       ss_cold, 0.63 V at ff_cold against MB0's 0.35 to 0.5 V). The MB
       devices at 1 um were close to weak inversion, where that moves
       their current by several percent.
     - Eight sizings were run on the schematic at the five corners. MB0
       to MB4 at L = 2 um with the same 2 um units, the switches MS1 to
       MS5 four times as wide, and the PMOS mirrors at 96 um by 2 um give
       -5.9 percent at ss_cold to +6.6 percent at ff_cold. Longer MB
       devices alone, or wider switches alone, moved the miss from one
       corner to the other.
   * - F22
     - The follower current rose from 0.70 to 0.96 mA at ss_cold when the
       first drawing of lna_buffer split the sinks into 12.5 um fingers
       with the same total width.
     - At about 0.3 V of Vgs the sinks copy MK0's current through PSP's
       width dependence, so a sink finger wider than MK0's 10 um finger
       carries more per micrometre.
     - MK0 and the sinks share one finger width of 25 um, MK0 at 100 um
       in 4 fingers against 600 um in 24 fingers for each sink.
   * - F23
     - With the first drawing of lna_buffer the input 1 dB point of the
       whole amplifier fell from -17.6 to -22.8 dBm at ss_cold, while
       the buffer's own gain row passed.
     - The long sink rows put about 283 fF of wiring on each output. A
       follower that drives that much capacitance at 900 MHz swings its
       own current by about 40 percent at the 1 dB point, and 250 fF per
       output added to the schematic gave the same loss.
     - The sinks are one compact row of 25 um fingers beside the
       followers, each output is one short strap, and the finger strips
       are contacted over their middle half without the generator's via
       stacks. Each output now carries 51 fF, and the p1db bench gives
       -18.7 dBm at ss_cold.
   * - F24
     - The model's first cubic across the tank, fitted by least squares
       over every step, left its 1 dB point up to 0.5 dB from the tank
       block's own.
     - The followers compress before the tank, with a sharper knee than a
       cubic's, so the steps below the knee pulled the fit down.
     - gt3 is set so that the cubic compresses the output by 1 dB at the
       drive where the block does, between the two steps around it, and
       the steps below are held to within 1 dB of the cubic.
   * - F25
     - The first short tones read the small-signal reference 2 to 3
       percent low, and their first step a few tenths of a dB compressed
       at small drive.
     - Each tone started from rest, and the tank's envelope settles with
       a time constant of about two periods (a loaded Q near 6).
     - The reference is the ac gain of the same source and load, and
       every stepped tone starts three periods early at its first level.
   * - F26
     - The function, p1db, switch and model benches more than doubled in
       run time once lna_buffer and lna_bias were extracted.
     - Magic extracts every finger, and the drawn set rose from about 240
       to about 400 devices.
     - Fewer periods: p1db and p1db_low at 12 periods a step from a
       settled first step and with fewer steps, the function bench's tone
       at 60 periods, the switch bench's states at 120 ns, and the model
       bench's tones at 8 periods. The time step is unchanged.
   * - F27
     - DRC reported Metal2 and Metal3 minimum-area errors (M2.d, M3.d) at
       the via stacks from lna_buffer's straps to its guard ring and well
       tap.
     - A single cut left 0.09 um2 of Metal2 and Metal3, under the
       0.144 um2 minimum.
     - The cuts are stretched to 0.2 by 0.6 um.
   * - F28
     - DRC reported ten latch-up errors (LU.a) in the redrawn lna_bias.
     - The PMOS mirrors' 24 um fingers left the lower end of their row
       about 24.5 um from the only well tap, more than 20 um.
     - A second well-tap strip runs under the PMOS row.
   * - F29
     - The bias bench printed a trim figure from a code whose operating
       point had failed.
     - ngspice turned the failed operating point into a transient one,
       and the window checks, written to void a code, let missing
       vectors through.
     - The transient fallback is off (optran), a marker node flags
       vectors left from the previous code, and every window is a
       positive check that must pass.

7. Failures met restoring the supply rejection and adding low power
-------------------------------------------------------------------

Each failure below was seen while lna_core's routes were redrawn for the
supply rows, lna_bias was given the low-power mode and the model its
fifth-order tank term and low-power mode, and is mended in the committed
layout script, schematic, bench or fit.

.. list-table:: Design failures in the redrawn core and the low-power mode
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F30
     - With the steering row drawn, the supply's gain to the differential
       output was -30.6 dB at tt, against -47 dB with the first core.
     - Both x1 buses ran the full width with x1p always below x1n, so a
       strap of the other half lay beside each bus on one side of the
       centre (sn beside x1p on the left, dp beside x1n on the right),
       and rg and rd ran only on the left. x1p and x1n carry equal common
       mode from vdd through MG's drains, and the unequal couplings made
       it differential. The extraction simulated with every mirrored
       pair averaged gave -94 dB, which placed the whole loss in the
       wiring.
     - The x1 buses swap at the centre with x1p on the Metal5 jumper, as
       sp and dp are, and the input row's A units take the upper source
       strap, so every strap beside the channel belongs to the same half
       as its bus. rg, rd and steer run the full width. Every mirrored
       pair agrees within 0.38 of its allowance (10 percent or 0.5 fF),
       and the supply figure is -68.9 dB at tt. dp and dn now differ by
       0.8 percent in total, mostly from the dp and x1p jumpers side by
       side.
   * - F31
     - The trial's 1.2 mA that did not scale with the bench current
       belonged to no single branch.
     - The pair's ratio to the replica rises from 38.7 at 100 uA to 45.9
       at 40 uA at tt, because the replica's cascode drain sits at rd
       (about 0.5 V, M6 in triode) while the pair's drains are held from
       vdd. lna_bias cannot correct that without changing lna_core.
     - The replica share in low power is set from nf_lp at ss_hot, not
       from the supply: 0.32 of full power would give about 4.7 dB there
       (4.42 dB measured at 0.40 and 4.21 dB at 0.45 with the followers
       at 0.375). The replica runs at 0.4 (3.5 mA in the pair), and the
       supply row is met by cutting the sink reference.
   * - F32
     - With the sink reference at 0.375 of full power, nf_lp read 4.42 dB
       at ss_hot, 0.08 dB from its limit.
     - At ss_hot the gain is lowest, so the followers' sinks add about
       0.1 dB at the output.
     - The sink reference is cut to 4 of its 8 units (0.5), which gives
       4.33 dB at ss_hot and 4.78 mA at tt.
   * - F33
     - The ac deck's low-gain bias window compared vectors of the first
       operating point, which a later analysis hides, so the test could
       pass without reading them.
     - ngspice looks vectors up in the current plot only.
     - The window limits are kept as shell variables in
       ``benches/window.spice``, which every small-signal body includes.
   * - F34
     - The curves bench's low-power noise run found no plot named noise3.
     - Plot numbers depend on the analyses that ran before, so a fixed
       name was wrong after the ac runs and the reset.
     - The deck steps back from the integrated-noise plot with setplot
       previous.
   * - F35
     - The transistors' two-tone IIP3 moved by 0.5 dB between 125 ns
       windows.
     - At a 20 ps step limit the numerical noise around the band sat
       about 26 dB below the IM3 product.
     - The transistor two-tone runs at a 10 ps limit, and the IIP3 moves
       by 0.025 dB or less between windows.
   * - F36
     - The tank tone's low steps read 0.04 dB too much compression.
     - Gear's numerical damping at 20 ps steps (0.070 dB at -10 dBV at
       tt, against 0.023 dB with trapezoidal integration).
     - The tank deck integrates with the trapezoidal rule, and each step
       settles for 9 periods before it is measured.
   * - F37
     - The first fifth-order fits put the model's IIP3 0.93 dB below the
       transistors', or gave a negative gt3 when made to pass exactly
       through the 1 dB point.
     - The followers' knee is sharper than a fifth order's, so no single
       least-squares fit serves both ends.
     - gt3 is the slope of the low steps' excess conductance, with a free
       offset that absorbs a few hundredths of a dB between the transient
       and the ac run (it changes sign at ff_cold), and gt5 sets the
       1 dB point.
   * - F38
     - At ss_hot_bcs the model bench stopped in the estimate step.
     - A negative gt3 passed as two words was read by argparse as an
       option.
     - Every estimate argument is passed as one word, --name=value.
   * - F39
     - The low-gain two-tone's IM3 stood only 23 dB above the fit's
       floor, and 18 dB under the crossed-sources fault, so the bench
       gave no figure there.
     - The low-gain bias was still settling in the first 30 ns of the
       window.
     - The tones lead the window by 60 ns, and IM3 stands 35 dB above
       the floor.
   * - F40
     - The low-power input cubic fit was refused, with a residual above
       its bound.
     - In low power the pair's gm stays flat to about -20 dBm and then
       rises slightly, as nearer weak inversion, so its gm3 changes sign.
     - The low-power tone runs from -36 to -24 dBm and its gm3 may take
       either sign. It moves the low-power 1 dB point by about 0.02 dB.
   * - F41
     - In the whole-amplifier tones, an operating point taken after
       altering the mode sources of the running circuit read -1.2 mA in
       low power at tt, 18 mA in low gain at ff_cold, and 16 mA in low
       gain at tt in the two-tone deck, whose window check then read a
       vector that the save list had left out and let the run go on.
     - ngspice kept the previous mode's solution as its starting point
       and converged elsewhere, and a window on a missing vector tests
       nothing.
     - Each mode is brought up by alterparam and reset, and every tone
       deck takes the shared window of ``benches/window.spice`` with vdd
       saved.
   * - F42
     - The low-power tank tone ended 3 fs before its last step, and the
       reduction refused it.
     - The end time passed through $& with six digits.
     - Each mode's end time is set one 20 ps step past its last step.
   * - F43
     - The model bench took 231 s at ss_cold with the third mode, past
       its 3 minutes.
     - Three modes of block fits and short tones.
     - ac runs of three points at 900 MHz, block 1 tones of 4 steps of
       6 periods, tank steps of 10 periods, six tank steps (seven in low
       power), and short tones of 6 periods. Windows cut again from
       longer steps moved gt3 by 3 percent and each step's gain by
       0.06 dB at most. The time step is unchanged.

8. Failures met building the receive mixer
------------------------------------------

Each failure below was seen while the first cut of the receive mixer
(mix_gm, mix_sw, mix_lo, mix_tia, mix_bias) was built and run on its
own benches in ``signoff/ribtune_rx.toml``, and is mended in the
committed schematic or bench unless the fix says otherwise.

.. list-table:: Design failures in the receive mixer
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F44
     - The gm stage's drains sat at 0.45 V at ss and 0.75 V at ff, and its
       devices drew 0.73 mA at ss_cold and 1.10 mA at ff_cold against
       their replica.
     - Self-biased PMOS loads put the drains at vdd minus a Vsg, and the
       short input devices' drain sensitivity turned that into current.
     - An error amplifier holds the drain common mode at vbg, the
       replica's Vds, so the inputs copy the replica.
   * - F45
     - The gm stage's common-mode loop dipped 32 percent after a 20 mV
       step, and a probe at its pair's gate read a return ratio of the
       wrong sign.
     - The sense node drove the pair directly, and the divider also
       reaches the input gates and the tail through vbg.
     - A divider of 3 to vbg ahead of the pair (69 to 83 degrees of phase
       margin), and the loop is broken at the sense node with voltage and
       current injection (bench mix_gm_pm).
   * - F46
     - mix_bias's 1 um by 1 um NMOS copied a one-finger 5 um diode as
       8.6 uA instead of 10 uA.
     - Unequal finger widths.
     - Equal 2 um fingers at L = 2 um, and wider PMOS units.
   * - F47
     - With a DC sink alone, the TIA's input common mode spread over
       0.18 V of corners against a 0.13 V window.
     - The input sits at vcm less the sink current times RF, and vcm
       follows vdd while RF follows the sheet resistance.
     - A 5 kohm rppd RS from each input to vss beside a small sink, so
       the input is a fraction of vcm (0.17 to 0.23 V). RS raises the
       TIA's noise gain, which rx_noise counts.
   * - F48
     - The TIA's loop gain was 24.8 dB at 1 MHz in its first cut, and its
       common-mode error pair had 0.05 V of tail headroom at ss_cold.
     - A 40 uA tail and a slow second stage, and a 10 uA pair in strong
       inversion with its gate at vcm.
     - A 60 uA tail, 40 um second-stage devices with 0.25 pF and 2.6 kohm
       of compensation, and a 5 uA pair in weak inversion (tia_loop
       30.4 dB at 1 MHz and 56.7 degrees at ss_hot_bcs).
   * - F49
     - The mixer's conversion gain read 16.8 to 18.7 dB at tt with I and Q
       1.9 dB apart, against 24 dB planned.
     - CBB across the TIA inputs shorts only differential current. The
       switches' charge left 42 mV of common mode at 2 f_LO on every TIA
       input, whose current through CF the TIA's output stage could not
       carry.
     - 10 pF of cap_cmim from each TIA input to vss (CB3, CB4), the
       common-mode part of CBB. The gain rose to 25.4 dB at tt.
   * - F50
     - The TIA outputs carried a 15 to 24 mV oscillation near 20 MHz once
       the LO ran, with 230 mV of common mode, and the fit read the I to
       Q phase 2 to 6 degrees off.
     - The common-mode loop set the TIA's whole first-stage load, so its
       gain was several times the differential loop's, and the error
       amplifier added poles near its crossover. tia_loop breaks the
       differential loop only and read 57 degrees.
     - Three quarters of the load is fixed from vbt (M3F, M4F) and 1 pF
       bridges each sense resistor (CS1, CS2). The residual then fell
       below 0.1 mV. baseband.py now refuses a fit whose LO-period means
       leave more than a tenth of the tone, so an oscillation gives no
       figure.
   * - F51
     - The four-stage LO drivers drew 1.56 mA at tt, and the mixer 4.23 mA
       against its 4 mA row.
     - A 50 um pull-up for 50 ps edges at ss_hot carried more of its own
       capacitance than the switch gates, across three inverting stages.
     - A NAND with en and one driver a phase (0.98 mA at tt, mixer
       3.62 mA). The edges are 59 ps at ss_hot, over the plan's 50 ps,
       and each lo pin presents 43 fF to the LO generator.
   * - F52
     - The first two-stage drivers made pulses of 27 to 32 percent at half
       swing.
     - The NAND's pull-up was weak against the driver's gate.
     - An 18 um NAND pull-up, with the NAND's LO device set weak, gives
       24.1 to 24.7 percent at every corner.
   * - F53
     - rx_function took 204 s to let the amplifier settle for 1 us with
       the LO held, and the mixer bench 178 s for 0.71 us at tt.
     - The transient's step stands for its largest step, 20 ps, and the
       four-stage drivers forced steps of about 5 ps.
     - A 1 ns step in rx_function and 100 ps in the mixer benches, and the
       two-stage drivers: the mixer bench then takes 81 s at tt and 89 s
       at ss_cold at relative tolerance 1e-3 with trtol 20. A looser
       3e-3 with trtol 40 saved a quarter of that but moved mismatch
       sample 5's I to Q gain from 0.097 to 0.153 dB, against 0.108 dB at
       1e-4, so the mixer benches keep 1e-3. rx_function, whose row has 7 dB of margin, runs at 3e-3
       (48.30 dB at tt against 48.38 dB at 1e-3).
   * - F54
     - A figure of rx_noise was read as a garbled number.
     - ngspice printed a gmin-stepping note inside an echoed line.
     - Each noise deck keeps its results in variables and echoes them
       after its last analysis.
   * - F55
     - rx_nf read 5.30 dB at ss_hot and 5.10 dB at ss_hot_bcs, against
       2.89 dB at tt. The row stays open (``signoff/pending``).
     - The TIAs' own noise times their noise gain of 4 to 4.7 is 30 to 31
       percent of the output noise there, where the amplifier's gain,
       and so the source's share at the gm stage, is lowest. The
       conversion transient at a relative tolerance of 3e-3 had read
       Z_BB 27 percent lower and these two figures 0.5 and 0.7 dB
       higher, so that transient runs at 1e-3.
     - Tried: a 120 uA first stage with a pair twice as wide, the Miller
       capacitor doubled and the zero resistor halved. With seven eighths
       of the load fixed the TIA had no loop at ss_cold, because the fixed
       loads took more than the tail gave, and with three quarters fixed
       the common-mode loop oscillated near 19.5 MHz again at tt. The
       committed TIA is the 60 uA one of F50, and the pair's current and
       its common-mode loop are to be set together in the next step.
   * - F56
     - The amplifier's function bench took 149 s at tt, most of it in
       the microsecond of bias settling before its tone.
     - Its transient named a 20 ps step and a 50 ps largest step for the
       whole run.
     - A 1 ns step, so the settling runs at long steps and the tone at
       the steps its error control sets: 41 s at tt with the same gain,
       23.31 dB, and the tone's reduction still checks 20 points a period.
   * - F57
     - In a clean-clone run of ``.ci/run``, rx_function at ff_cold had not
       finished after the sign-off's 30 minutes, and the whole run took
       37 minutes on 8 cores.
     - The receive chain's sign-off runs beside the amplifier's and the
       tests, so more simulations than cores shared the machine, and each
       rx_function run of about 11 minutes alone took three times that.
     - The rx_function bench is allowed 60 minutes a run. The run time
       itself is not mended: the mixer's 30 runs of about 80 s and
       rx_function's five of about 11 minutes add about 90 minutes of one
       core to the amplifier's sign-off.
   * - F58
     - Each TIA's common-mode loop had no phase margin. tia_loop, once it
       broke that loop at the outputs, read -4.7 degrees at ss_cold
       (crossing at 22.0 MHz), -0.5 at tt and -7.9 at the crossing ff,
       -40 C, 1.08 V. With phase 0 held, a 1 uA, 10 ns common-mode kick
       at ss_cold grew from 2.2 mV peak-to-peak over 0.1 to 0.5 us to
       77 mV over 1.5 to 2 us, and with the LO running it grew to
       140 mV. The differential IF barely moved, so every row passed.
     - The common-mode loop has a pole at the first-stage outputs near
       0.8 MHz and a second one near 6 MHz from the output stage, and its
       gain, set by the loop's quarter of the first-stage load, crossed
       over near 22 MHz. The differential loop recovers its phase there
       from the zero of RF and CF, which common mode does not see. The
       2 um mirror at vcmfb added about 25 degrees of lag.
     - CC1 and CC2 are 0.38 pF, with 0.13 pF cross-coupled from each
       first-stage output to the other side's output (CX1, CX2), so
       common mode sees 0.51 pF and differential mode still 0.25 pF. The
       zero resistors of both are 15.6 kohm, and the vcmfb mirror is at
       L = 1 um. tia_cm_pm is 56.3 degrees at worst over the five
       corners and 56.2 at the three cold crossings, tia_pm 64.9, and the
       same kick decays (1.5 mV of LO ripple with the LO running). The
       loop gain at 1 MHz fell by up to 0.7 dB. Tried first: the short
       mirror alone (19.5 degrees at ss_cold), with it zero resistors of
       10 to 31 kohm (40 degrees at most), CC at 0.38 pF with 15.6 kohm
       (52.8 degrees, but 2 dB less loop gain at 1 MHz), a split,
       degenerated error pair
       (its offset moved the output common mode to 0.59 V at ss_cold),
       and capacitors from the first-stage outputs to the sense node,
       which close a positive loop through the error pair. loop.py now
       refuses a margin whose phase has turned past a whole cycle, as
       that last case's did.

9. Failures met against the kit's layout rules
----------------------------------------------

Each failure below was seen in a drawn block against a rule of the kit
that the sign-off's run of the kit's KLayout deck passed, and is mended
in the committed layout script.

.. list-table:: Design failures against the kit's layout rules
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failure
     - Cause
     - Fix
   * - F59
     - LU.b (N+ Activ outside NWell at most 20 um from a substrate tie),
       taken on each part of the N+ Activ, found two regions of 7.44 by
       1.2 um at the lower ends of MG1 and MG2 in lna_core, centred at
       x = -4.26 and 4.26 um, y = 15.4 um. The kit's deck flags an active
       area only where no part of it lies within 20 um of a tie, so it
       passed.
     - The steering cascodes' 20 um fingers run from 14.8 to 34.8 um, so
       their lower ends lie 20.2 um from the guard ring below the rows
       and 21.2 um from the ring above, and the cell had no other tie.
     - A substrate strip of 0.46 um, drawn like a side of the guard ring
       and joined to it at both ends, runs between the cascode row and
       MG1 and MG2 at y = 12.9 to 13.36 um, 1.44 um below their active
       area. The extracted dp and dn rose by about 0.06 fF and x1p and x1n by
       about 0.025 fF (record doc/runs/netcap.txt).
