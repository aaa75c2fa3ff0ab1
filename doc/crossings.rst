.. ==========================================================================
.. crossings.rst  corner crossings run before the corners closed
.. ==========================================================================

ribtune corner crossings
========================

1. Runs
-------

The first four locked corners tie the kit's resistor and capacitor corners
to the devices. Before the corners were closed, each block's shortest bench was run
once, outside CI, at the crossings that the specification's ranges allow.
``make crossings`` runs them through ``crossings/crossings.toml``, which adds
the crossings to the sign-off's own configuration, and writes
``doc/runs/crossings.txt``. Every run simulates the extracted lna_core with
the other blocks on their schematics.

The crossings are listed in the following table.

=============== ======= ======= ====== ======== =======
corner          devices vdd (V) temp   res, cap metal_r
=============== ======= ======= ====== ======== =======
ff_hot_low      ff      1.08    85 C   typ      1.0
ss_hot_bcs      ss      1.08    85 C   bcs      1.32
ss_hot_bcs_mlo  ss      1.08    85 C   bcs      0.68
ff_cold_wcs_mlo ff      1.32    -40 C  wcs      0.68
ff_cold_wcs_mhi ff      1.32    -40 C  wcs      1.32
ss_cold_high    ss      1.32    -40 C  wcs      1.32
=============== ======= ======= ====== ======== =======

Each block is judged by the bench that exercises it soonest, as the
following table gives.

================================== ======================== ==============================================
block                              cells                    bench and what it shows
================================== ======================== ==============================================
1. input pair with gate tuning     lna_input, lna_core      sparam (match, K) and noise (noise figure)
2. output tank                     lna_tank                 ac (gain across the band, rejection)
3. source-follower buffer          lna_buffer               p1db (compression, sinks' lowest Vds)
4. replica bias                    lna_bias                 function (start-up from en, settling, supply current)
================================== ======================== ==============================================

2. Results
----------

The worst figures at the crossings, from the run recorded in
``doc/runs/crossings.txt``, are given in the following table with the
specification's limits.

================= ============ ============ ================
figure            limit        worst        crossing
================= ============ ============ ================
function gain     at least 15  19.4 dB      ss_hot_bcs
gain, 880-920 MHz at least 15  18.6 dB      ss_hot_bcs
noise figure      at most 4.5  2.83 dB      ss_hot_bcs
S11               at most -8   -13.9 dB     ss_hot_bcs
rejection         at least 20  35.9 dB      ss_hot_bcs
gain step         10 to 14     10.9 dB      ss_hot_bcs
low-gain CMRR     at least 20  34.4 dB      ss_hot_bcs
supply ripple     at most -40  -68.6 dB     ss_cold_high
input P1dB        at least -25 -17.6 dBm    ff_cold_wcs_mlo
Rollett K         above 1      129          ff_cold_wcs_mlo
supply current    (tt only)    11.3 mA      ff_cold_wcs_mlo
================= ============ ============ ================

Every block works at every crossing. The first circuit's tank missed the
gain row at ss_hot_bcs (14.6 dB at 880 MHz), and was mended as the design
notes describe under F12. That crossing is now the specification's locked
corner ss_hot_bcs, where every row without its own corners is held. The ac
bench gives the gain step and the low-gain rejection beside its high-gain
figures, and the step stays within 10.9 to 11.4 dB over the crossings. The
supply current row is the specification's at the typical corner only, and
the highest crossing figure is given for reference.

The low-power benches ran at the same crossings (record
``doc/runs/crossings_lp.txt``), with the worst figures in the following
table.

================= ============ ============ ================
figure            limit        worst        crossing
================= ============ ============ ================
noise figure      at most 4.5  3.95 dB      ss_hot_bcs
gain, 880-920 MHz at least 15  16.5 dB      ss_hot_bcs
rejection         at least 20  37.8 dB      ss_hot_bcs
S11               at most -8   -11.1 dB     ss_hot_bcs_mlo
Rollett K         above 1      173          ff_cold_wcs_mlo
input P1dB        at least -25 -19.2 dBm    ss_hot_bcs_mlo
================= ============ ============ ================

Every low-power row holds at every crossing.

3. Receive mixer TIAs
---------------------

The TIAs' loops were run once, outside CI, at three cold crossings with
the other end of the supply range, through ``crossings/crossings_rx.toml``,
which adds them to the receive chain's configuration. The tia_loop bench
ran on the mixer's leaf schematics (record
``doc/runs/tia_loop_crossings.txt``, from ``make records``). The crossings
and the lower margin of the two TIAs at each are given in the following
table, against the 45 degrees of rows tia_pm and tia_cm_pm.

============ ======= ======= ====== ======== ============ ============
corner       devices vdd (V) temp   res, cap tia_pm       tia_cm_pm
============ ======= ======= ====== ======== ============ ============
tt_cold_high tt      1.32    -40 C  typ      71.2 deg     59.7 deg
ff_cold_low  ff      1.08    -40 C  bcs      70.7 deg     56.2 deg
ss_cold_high ss      1.32    -40 C  wcs      71.9 deg     61.2 deg
============ ======= ======= ====== ======== ============ ============

Both loops of both TIAs hold their margin at every one of these crossings.
