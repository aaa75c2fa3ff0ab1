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
       function bench prints no gain when the gates are not settled, so
       the planted fault fails function_tt rather than voiding it.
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
       of margin and the rejection gains by it. The narrower tank makes
       the crossings with bcs and wcs passives the cases to watch, and
       they are not run yet.
