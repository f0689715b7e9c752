.. ==================================================================
.. mixer.rst  Datasheet of the Gilbert mixer
.. ==================================================================

=====
Mixer
=====


1. Design
=========

The mixer is a double-balanced Gilbert down-conversion mixer for a 900 MHz receiver. It takes RF at
900 MHz and LO at 855 MHz and delivers a differential IF at 45 MHz from a 1.8 V supply. It follows
"A 900 MHz High Gain Low Noise Figure Down Converter Mixer for Wireless Applications" Section II
and Fig. 3, with resistors in place of the source inductors, no Pi matching network and MiM
capacitors for the AC coupling. The block is drawn as a schematic (``cells/mixer/mixer.sch``,
sized by ``cells/mixer/params.py``). Its layout (Section 8) is clean in DRC and LVS, and CI judges
every row on its R+C extraction. Sections 6 and 7 give figures of the schematic (Section 7.6 with
the extracted transconductor and quad put into it, Section 7.7 beside the drawn mixer's extraction
at tt), and Section 8.1 those of the drawn mixer's extraction.

The transconductor is a pseudo-differential pair, M1 and M2, each degenerated to vss by a
res_high_po resistor (RS1, RS2). There is no tail source, which saves about 0.2 V of headroom.
rf_p and rf_n reach the gates (g1, g2) through the MiM capacitors CC1 and CC2. The drains (x1, x2)
feed the cross-coupled quad M3 to M6. M3 and M6 drive if_p, M4 and M5 drive if_n, lo_p drives M3
and M5, and lo_n drives M4 and M6. The loads RL1 and RL2 are res_high_po resistors from vdd to
if_p and if_n.

The gates are biased from the ibias node through the res_high_po resistors RB1 and RB2. The
reference MREF has the gate length of M1 and one finger of 10.2 um, a thirtieth of its width
(N = 30), and its source returns
to vss through three units of the degeneration resistor in series (RSR1 to RSR3), which is 30 times
the Rs of one side. Each side therefore carries about 30 times ibias, or 1.5 mA. The drain of MREF
(xr) reaches ibias through the replica switch MREP, so that ibias is diode-connected through the
pair. The gate of MREP sits at the LO common mode (locm), which RC1 and RC2 sense from lo_p and
lo_n. This holds the reference drain near the drain of M1. A reference drain left at its own gate
voltage of about 0.8 V, against 0.3 to 0.4 V at the drain of M1, set each side near 1.14 mA
instead of 1.5 mA (the PANGEM architecture, Section 4.2). The MiM capacitor CB decouples the ibias
node to vss.

The block contains no ideal element. The sources, the RF terminations and the load capacitors
belong to the benches.


2. Ports
========

The ports of the mixer cell are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - rf_p
     - input
     - RF input, AC coupled through CC1
   * - rf_n
     - input
     - second RF input, AC coupled through CC2, tied to vss for single-ended drive
   * - lo_p, lo_n
     - input
     - differential LO, DC coupled to the switching quad
   * - if_p, if_n
     - output
     - differential IF across the loads
   * - ibias
     - input
     - bias reference current, sunk by MREF through MREP
   * - vdd
     - supply
     - 1.8 V nominal
   * - vss
     - supply
     - ground and substrate


3. Operating conditions
=======================

Every bench applies the conditions below. The LO common mode is the design's own choice and is
the same at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Condition
     - Value
   * - Supply
     - 1.8 V, and 1.62 V and 1.98 V at the corners
   * - RF, single ended
     - 900 MHz on rf_p from a 50 ohm source with a 50 ohm shunt at the pin, rf_n tied to vss
   * - RF, balanced
     - rf_p and rf_n in antiphase, each from its own 50 ohm source with a 50 ohm shunt
   * - RF level, conversion bench
     - -40 dBm referred to 50 ohm, 3.162 mV peak from the source into the 50 ohm shunt. The pin
       itself reads 3.135 mV at tt (run mixer_schematic), because the coupling capacitor and
       the gate load it
   * - RF level, two-tone bench
     - 900 and 905 MHz single ended, each tone at -30 dBm (low level) or -24 dBm (high level)
       referred to 50 ohm
   * - RF level, compression bench
     - 900 MHz single ended, -40 dBm for the reference gain, then six levels from -16 dBm that
       bracket and refine the 1 dB point between -26 and +14 dBm
   * - RF, isolation bench
     - rf_p and rf_n each terminated by its own 50 ohm source held at zero and its own 50 ohm
       shunt
   * - RF, static bench
     - ideal source at rf_p, rf_n tied to vss
   * - LO
     - 855 MHz sine, lo_p = Vcm + vlo sin(wt), lo_n = Vcm - vlo sin(wt)
   * - LO common mode Vcm
     - 1.05 V at every corner
   * - LO amplitude vlo
     - 0.2 V on each of lo_p and lo_n (0.4 V peak differential)
   * - IF load
     - 1 pF from each of if_p and if_n to vss
   * - Bias
     - ibias = 50 uA from an ideal source on the vdd source, so that it counts in the supply
       current


4. Sizes
========

The sizes below are those of ``cells/mixer/params.py``. Lengths and widths are in um. The resistor
and capacitor values are computed by ``pangem/design.py`` from the kit's model equations and its
passive corner parameters at the models' own 30 C, at the typical passive corner unless a corner is
named. The drain and source junctions of every transistor are those of the matched-array strips
that will draw it. Each size is held, when the parameter file is read, to the bounds of the device
that carries it in the schematic: a gate length from 0.15 to 20 um and a finger width from 0.42 to
100 um for nfet_01v8, a width that the kit models and a length from 0.51 to 100 um for res_high_po,
and a side from 1 to 100 um for cap_mim_m3_1. A size that the schematic does not use is refused,
and a missing one is named with the parameter file.

.. list-table::
   :header-rows: 1
   :widths: 20 14 36 30

   * - Element
     - Instances
     - Drawn size
     - Value
   * - Transconductor
     - M1, M2
     - nfet_01v8, L 0.3, W 306 in 36 fingers of 8.5
     - 91.8 um2 of gate a side
   * - Reference
     - MREF
     - nfet_01v8, L 0.3 (ref_length, equal to gm_length), W 10.2 in 1 finger
     - N = 30
   * - Replica switch
     - MREP
     - nfet_01v8, L 0.15, W 5.0 in 1 finger
     -
   * - Switching quad
     - M3 to M6
     - nfet_01v8, L 0.15, W 80 in 8 fingers of 10
     -
   * - Degeneration
     - RS1, RS2
     - res_high_po, W 5.73, L 0.51, 10 units in parallel
     - Rs 10.17 ohm, 8.80 to 11.50 ohm over the passive corners
   * - Reference degeneration
     - RSR1 to RSR3
     - the same unit, 3 in series
     - 305.1 ohm
   * - Loads
     - RL1, RL2
     - res_high_po, W 1.41, L 1.3
     - RL 577.8 ohm, 497.5 to 654.9 ohm over the passive corners (577 ohm at tt in run
       analytic_gain, from the drop over the load current)
   * - Gate bias
     - RB1, RB2
     - res_high_po, W 0.35, L 8.0
     - Rb 8.94 kohm, 10.16 kohm at the high corner
   * - LO common-mode sense
     - RC1, RC2
     - res_high_po, W 0.35, L 20.0
     - 20.89 kohm
   * - Coupling
     - CC1, CC2
     - cap_mim_m3_1, 60 by 60
     - Cc 7.24 pF, 8.09 pF at the high corner
   * - Bias decoupling
     - CB
     - cap_mim_m3_1, 20 by 20
     - 0.81 pF

The degeneration unit is 0.51 um long, the shortest body that Magic's rules draw (the primitives
datasheet, Section 4). The runs named in this datasheet were made before commit 28282b4 with a
0.5 um unit, which has 0.6% less resistance.

Both gates charge through their own Rb from the one shared reference, so the bias network
settles with the time constant (Rb + 2 Zref)(Cc + Cgg), where Zref is the small-signal impedance
of the degenerated reference at the ibias node (1.80 kohm at tt in the PANGEM architecture,
Section 9) and Cgg is taken as
0.764 pF from the kit's oxide thickness. Every transient deck evaluates it at its own corner,
temperature and mismatch sample before the transient starts. Zref is read at the ibias port by an
AC analysis at 10 kHz, and Rb and Cc from a replica res_high_po and a replica cap_mim_m3_1 of the
block's sizes in the deck. In a mismatch sample the replicas draw their own mismatch, which moves
the time constant by a few percent at most. The deck then settles for the number of time constants that
its bench takes (2 for every signed-off bench, Section 5), rounded up to whole IF periods, and writes
both values to ``settle.txt`` for the post-processing. The time constant runs
from 88.4 ns at ff_hot_low_rclow to 131.1 ns at ss_hot_low_rchigh, within the budget of 150 ns,
and lies within 1% of the drift fitted in the drift bench at every CI corner (run bias_settling,
on the earlier sizes at commit 6e4c7c1, Section 7.5).


5. Benches
==========

The benches are ngspice decks under ``benches/``, run by ``signoff sim`` on the schematic. Their
figures are computed by ``pangem/analysis.py``, the swap figures by ``pangem/study/swap.py``, while the
analytic deck prints its own. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 13 33 27 27

   * - Bench
     - Analysis
     - Window
     - Figures
   * - conversion
     - transient, -40 dBm at 900 MHz on rf_p, rf_n at vss, one copy
     - 2 bias time constants, then two windows of one IF period (22.2 ns each)
     - gain_db, supply_ma, floor_db, rf_pin_mv, drift_ratio, tau_ns
   * - balanced
     - transient, -40 dBm at 900 MHz on rf_p and rf_n in antiphase, each from its own 50 ohm
       source with its own 50 ohm shunt, one copy
     - as conversion
     - gain_db, floor_db, rf_mv, drift_ratio, tau_ns
   * - twotone
     - transient, tones at 900 and 905 MHz single ended, one copy at -30 dBm a tone and one at
       -24 dBm
     - 2 bias time constants, then two windows of 200 ns
     - iip3_dbm (the lower side), iip3_lower_dbm, iip3_upper_dbm, im3_slope, im3_floor_db,
       pin_low_dbm, tau_ns
   * - static
     - .op, .ac and .noise with lo_p at Vcm + vlo and lo_n at Vcm - vlo
     - 1 MHz to 2 GHz, 40 points a decade, noise read at 45 MHz
     - bw_mhz, noise_nv, gain_45_db
   * - isolation
     - transient, both RF inputs terminated alike with their sources at zero, LO on, one copy
     - as conversion
     - lo_if_db, leak_mv, floor_db, tau_ns
   * - compression
     - transient, single ended, the -40 dBm reference and then six levels, steps of 10 dB from
       -16 dBm until two levels bracket 1 dB of compression and then levels chosen inside the
       bracket, one copy run seven times
     - as conversion, at each level
     - p1db_dbm, small_gain_db, top_compression_db, tau_ns
   * - analytic
     - .op with the LO at its crest, .ac at 900 MHz, and .ac of a differential test current into
       the IF at 1 kHz and 855 MHz
     - one point each
     - supply, drop, load_current, core_current, imbalance, gm, degeneration, tail,
       switch_vdsat, divider, if_response
   * - swap
     - transient, six copies (normal, RF and LO swapped, LO inverted, each with RF at 0 and
       90 degrees)
     - as conversion
     - sign_normal, sign_swapped, sign_inverted, tau_ns
   * - drift
     - transient, terminated as the isolation bench, v(ibias) over 12 time constants
     - means over each IF period
     - tau_drift_ns, tau_formula_ns, tau_error_pct

Every tone of the conversion, isolation, compression and swap benches lies on the 45 MHz grid, so
one IF period is a coherent window for them. The two-tone products lie on the 5 MHz grid, so that
bench needs 200 ns. The FFT is coherent with a rectangular window. Each window is resampled from
the simulator's points onto a uniform grid of a power of two points, no coarser than 34.5 ps (1/32
of a 905 MHz period), by a natural cubic spline. Linear interpolation would lower a 900 MHz tone by
sinc^2(f h), 0.028 dB at that spacing.

Each signed-off bench steps and settles as ``BENCH_TIMING`` in ``pangem/design.py`` sets for it,
the cheapest setting that agreed on the hybrid mixer with a run at 1/64 of the 905 MHz period and 30
time constants at tt, ff_cold_high and ss_cold_low_rchigh, within 0.02 dB of gain, 0.1% of supply
current and 0.1 dB of IIP3, isolation and P1dB (run time_step, ``runs/time_step.md``,
``python -m pangem.study time-step --missing``, on commits 007a364, 2357f72 and 6c05298 with the
study's changes and an unchanged layout). The settings and the largest difference from the
reference at the three corners are listed below. The studies of the schematic and the swap and
drift benches keep 1/32 and 3 time constants.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step
     - Settling
     - Largest difference on the hybrid
   * - conversion
     - 1/16 (69.1 ps)
     - 2 time constants
     - +0.012 dB of gain and +0.098% of supply current, at ff_cold_high
   * - balanced
     - 1/16
     - 2 time constants
     - +0.013 dB of gain at ff_cold_high
   * - isolation
     - 1/16
     - 2 time constants
     - +0.057 dB at ff_cold_high
   * - twotone
     - 1/32 (34.5 ps)
     - 2 time constants
     - -0.035 dB of IIP3 at tt
   * - compression
     - 1/32
     - 2 time constants
     - -0.004 dB of P1dB at tt and ss_cold_low_rchigh

At 1/16 the IIP3 moved by up to -1.17 dB and the P1dB by -0.14 dB at ff_cold_high, so those two
benches keep 1/32. The schematic needs finer settings than the hybrid: at 1/16 its conversion and
balanced gain read up to 0.065 dB low (ff_cold_high), and its isolation at 2 time constants 0.125 dB
high. CI judges the drawn mixer's extraction at these settings, and a schematic run at them carries
that error, which is small beside the rows' margins.

The two windows close the run and must show a settled bias. With windows of W and a drift of the
deck's own time constant tau, the drift left after the second window is
``|X2 - X1| / (exp(W/tau) - 1)``, about 4 to 6 times the difference of the two windows for one IF
period and tau of 100 to 150 ns, so that residual, not the difference, is held to each tone's
tolerance (design review case R4-4): 0.05 dB for the fundamentals and references and 0.5 dB for the
IM3 products and the LO leak. Each tone is judged against the larger of its group's largest tone and
its own level at the row's limit (the IF of 8 dB of gain, the 7.1 mV leak of 35 dB against the
0.4 V differential LO, the IM3 product that an IIP3 of -10 dBm implies at each level), so that a
tone near zero, such as the balanced IF of a quad whose cross-connection is undone, is read and
reported as a gain near -89 dB, never refused as unsettled. Each transient bench prints
drift_ratio, the largest residual over its tolerance, which must not pass 1. The
numerical floor is read over both windows together, in the bins half a grid step either side of
the tone that is read, because every product of the bench lies on the window's own grid. It must
lie 20 dB below the larger IF tone (conversion, compression) and below both IM3 products
(twotone). The isolation bench reports a leak that lies within 20 dB of the floor as the isolation
that the floor still vouches for, never more, because a matched copy has no leak at all.

The conversion bench drives rf_p alone, as the gain row defines it. supply_ma is the mean vdd
current over the second window, and rf_pin_mv the 900 MHz amplitude at rf_p there. With
single-ended drive a quad whose cross-connection is undone still converts, so the balanced bench
runs at tt for the project's row balanced_gain (design review case DR1), whose limit is the gain
row's 8 dB. The RF, LO and IF frequencies and
the upper two-tone frequency reach every deck as the parameters frf, flo, fif and ftone, which the
build writes from ``pangem/design.py``.

The two-tone bench reads IIP3 on both sides, the 45 MHz fundamental against the 40 MHz product
and the 50 MHz fundamental against the 55 MHz product, at the lower level, and reports the lower
side. The input power is referred to the amplitude of each tone measured at rf_p with
P = Vpk^2 / (2 x 50 ohm), because the pin does not sit at the source's nominal level. The IM3 slope
between the two levels must lie between 2.5 and 3.5 dB/dB on both sides, or the run fails. The
compression bench refers the gain at each level to the gain of the -40 dBm run and interpolates
the linear gain ratio against the input power in milliwatts between the two levels around 1 dB of
compression, which is exact for a cubic transfer. Levels that never compress by 1 dB, or that are
compressed by 1 dB already at the lowest level, fail.

lo_if_db is 20 log10 of the 855 MHz amplitude of v(lo_p) - v(lo_n) over that of v(if_p) - v(if_n).
Both RF inputs see their own 50 ohm source at zero and their own 50 ohm shunt, so an uneven gate
drive adds no leak. signoff runs the bench on the 30 fixed-seed mismatch samples of the row at tt.

bw_mhz is the upper frequency where the differential IF gain falls 3 dB below its passband. The
points within 1 dB of the peak are fitted as one first-order high-pass (the gate network's, near
2 MHz) times one pole, the passband is the fitted gain with neither corner, and the figure is read
where the measured response, with the fitted high-pass taken out, falls 3 dB below it. A fit that
misses a point by more than 0.05 dB, a response of another shape and a sweep that never falls
3 dB below the passband fail, as does a sweep that does not span 1 MHz to 2 GHz. The peak itself
lies 0.07 to 0.08 dB below the passband here, which read the pole 1.6 to 1.8% high before the fit.
noise_nv is the input-referred noise at 45 MHz, and the contribution of each device at 45 MHz is
printed in the run log. The static bench probes the ports only, so any mixer with these ports can
run it, and the internal probes stay in the analytic bench.


6. Results on the schematic
===========================

The table below gives run mixer_schematic (``runs/mixer_schematic.md``), which ran the conversion
and static benches on the schematic at the eight CI corners, the seven locked ones and the
project's own ss_hot_low_rchigh. The run was made at commit 9b2f190 with the sizes of Section 4 and
the time step of Section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 9 11 10 10 10 9 10 11

   * - Corner
     - gain_db
     - single ended (dB)
     - balanced (dB)
     - supply_ma
     - noise_nv
     - bw_mhz
     - floor_db
     - RF at the pin (mV)
   * - tt
     - 13.05
     - 13.053
     - 13.055
     - 3.141
     - 2.577
     - 258.3
     - -107.7
     - 3.135
   * - ss_hot_low
     - 11.73
     - 11.734
     - 11.735
     - 3.166
     - 3.129
     - 249.4
     - -114.9
     - 3.135
   * - ss_cold_low_rchigh
     - 14.77
     - 14.773
     - 14.775
     - 3.170
     - 2.170
     - 231.4
     - -112.3
     - 3.135
   * - ff_cold_high
     - 14.62
     - 14.624
     - 14.626
     - 3.101
     - 2.227
     - 263.3
     - -85.2
     - 3.135
   * - ff_hot_low_rclow
     - 10.11
     - 10.109
     - 10.111
     - 3.112
     - 3.214
     - 291.3
     - -113.1
     - 3.133
   * - sf_hot_low
     - 11.32
     - 11.316
     - 11.317
     - 3.084
     - 3.131
     - 252.9
     - -116.5
     - 3.134
   * - fs_cold_high
     - 14.42
     - 14.419
     - 14.421
     - 3.219
     - 2.216
     - 261.2
     - -102.3
     - 3.135
   * - ss_hot_low_rchigh
     - 11.96
     - 11.966
     - 11.965
     - 3.156
     - 3.066
     - 221.3
     - -103.1
     - 3.133

The same run read the two-tone bench at the eight corners and asked the compression bench for each
of them by name, as given below. im3_floor_db is the floor beside the IM3 products in dB below the
smaller of them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - iip3_dbm
     - im3_slope (dB/dB)
     - im3_floor_db
     - p1db_dbm
   * - tt
     - 1.21
     - 3.00
     - -41.6
     - -8.53
   * - ss_hot_low
     - 0.28
     - 3.06
     - -47.2
     - -10.50
   * - ss_cold_low_rchigh
     - -0.47
     - 3.07
     - -44.5
     - -11.57
   * - ff_cold_high
     - 0.86
     - 2.98
     - -39.6
     - -8.37
   * - ff_hot_low_rclow
     - 0.98
     - 3.00
     - -47.0
     - -9.01
   * - sf_hot_low
     - 0.02
     - 3.09
     - -47.1
     - -11.12
   * - fs_cold_high
     - 0.86
     - 2.99
     - -39.9
     - -8.51
   * - ss_hot_low_rchigh
     - -3.46
     - 3.11
     - -37.1
     - -13.67

In the same run the worst of the 30 isolation samples at tt read 40.53 dB (sample 9), and the
input P1dB at tt lay 9.73 dB below the IIP3 there. For a cubic transfer the two lie 9.64 dB apart.

The rows of the specification and the project's own cold-corner row are given below, each with
its limit, the worst figure on the schematic over the eight CI corners, the corner and sample that
set it, and the margin to the limit. The figures are those that ``signoff run
signoff/mixer.toml`` printed for the schematic in the run primitives_signoff
(``runs/primitives_signoff.md``), with the 0.51 um degeneration unit of Section 4, the
bandwidth reading of Section 5 and the compression levels chosen by the bench. The limits apply
to the extracted netlist, whose figures are in Section 8.1. The last column gives
the target that the design review set for the schematic, which keeps a margin for the layout.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 20 14 20

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Schematic target
   * - supply_current
     - at most 4.0 mA
     - 3.219 mA
     - fs_cold_high
     - 0.781 mA
     - at most 3.6 mA at sf_hot_low
   * - conversion_gain
     - at least 8 dB
     - 10.10 dB
     - ff_hot_low_rclow
     - 2.10 dB
     - at least 8.6 dB
   * - iip3
     - at least -10 dBm
     - -3.45 dBm
     - ss_hot_low_rchigh
     - 6.55 dB
     -
   * - input_noise
     - at most 4 nV/rtHz
     - 3.215 nV/rtHz
     - ff_hot_low_rclow
     - 0.785 nV/rtHz
     - at most 3.5 nV/rtHz
   * - if_bandwidth
     - at least 100 MHz
     - 217.8 MHz
     - ss_hot_low_rchigh
     - 117.8 MHz
     -
   * - lo_if_isolation
     - at least 35 dB in each of 30 samples
     - 40.55 dB
     - tt, sample 9
     - 5.55 dB
     - worst of 30 at least 38 dB
   * - lo_if_isolation_cold
     - at least 35 dB in each of 30 samples at three corners
     - 39.10 dB
     - ff_cold_high, sample 9
     - 4.10 dB
     -
   * - input_p1db (stretch)
     - at least -20 dBm
     - -8.49 dBm
     - tt, the only corner in CI
     - 11.51 dB
     -

IIP3 and P1dB carry no schematic target of their own. The worst IIP3 is -3.46 dBm and the worst
P1dB -13.67 dBm, both at ss_hot_low_rchigh, against the limit of -10 dBm and the stretch limit of
-20 dBm. In CI the compression row is measured at tt only. The corner ss_hot_low_rchigh is the project's own, added to the seven locked CI
corners because the load's headroom is least there (design review case R2-2). The highest supply
current of the run is 3.219 mA, at fs_cold_high. Note that the balanced and single-ended gains
differ by at most 0.002 dB at every corner, as expected of a correctly cross-coupled quad.


7. Studies
==========

The studies print their tables and gate nothing but their own tests. Each writes its report under
``runs/``. Runs rf_lo_swap, isolation_cold, lo_sweep and bias_settling were made at commit 6e4c7c1
and were not repeated after the transconductor and quad were redrawn. They ran on the earlier
sizes, 60 fingers of 5.1 um a side for M1 and M2, 2 such fingers for MREF and 16 fingers of 5 um
for each switch, with a longest time step of 17.3 ps (1/64 of a 905 MHz period).

7.1 Analytic gain and largest load
----------------------------------

The analytic gain is (2/pi) Gm RL with Gm = gm / (1 + gm Rs), multiplied by the coupling divider
(the magnitude of v(g1)/v(rf_p) at 900 MHz). The largest load is
RLmax = 2 (vdd - v(x1) - Vdsat) / ID, where Vdsat is that of the on switch and ID is the core
current of both sides. Both follow "A 900 MHz High Gain Low Noise Figure Down Converter Mixer for
Wireless Applications" Section II and equations (16), (20) and (21), and both are computed from
the analytic bench. ``make analytic`` runs the study. At tt the FFT gain of the conversion bench must lie between
5 dB below and 0.5 dB above the analytic gain, and RL must lie below RLmax at every corner. The
table below gives run analytic_gain (``runs/analytic_gain.md``), made at commit 43a65d6 on the
sizes of Section 4. The column with the source path counts the layout's source path, 1.169 ohm a
side in the extraction of gm_pair, with the degeneration. The window compares the FFT gain with the
analytic gain without it.

.. list-table::
   :header-rows: 1
   :widths: 20 9 10 9 11 11 10 10 10

   * - Corner
     - RL (ohm)
     - RLmax (ohm)
     - RL below RLmax
     - analytic gain (dB)
     - with the source path (dB)
     - FFT gain (dB)
     - gap (dB)
     - window
   * - tt
     - 577
     - 840
     - yes
     - 16.17
     - 15.98
     - 13.05
     - -3.11
     - pass
   * - ss_hot_low
     - 595
     - 695
     - yes
     - 15.03
     - 14.87
     -
     -
     -
   * - ss_cold_low_rchigh
     - 638
     - 765
     - yes
     - 17.82
     - 17.61
     -
     -
     -
   * - ff_cold_high
     - 571
     - 975
     - yes
     - 17.14
     - 16.93
     -
     -
     -
   * - ff_hot_low_rclow
     - 520
     - 682
     - yes
     - 14.08
     - 13.91
     -
     -
     -
   * - sf_hot_low
     - 599
     - 682
     - yes
     - 15.08
     - 14.92
     -
     -
     -
   * - fs_cold_high
     - 567
     - 974
     - yes
     - 17.13
     - 16.92
     -
     -
     -
   * - ss_hot_low_rchigh
     - 674
     - 701
     - yes
     - 15.98
     - 15.83
     -
     -
     -

The study also runs the analytic bench over the full-corner set, its eight corners each at -40,
27 and 125 C and at 1.62, 1.8 and 1.98 V. The project's own corner ss_hot_low_rchigh repeats nine
of those 72 points, so 63 distinct points are judged. RL lies below RLmax at every point, and
the least margin of RLmax over RL is 4.0%, at ss with high passives, 125 C and 1.62 V (RL 674 ohm,
RLmax 701 ohm), which is the corner ss_hot_low_rchigh.

7.2 Sign of the IF offset
-------------------------

The sign of the IF offset is read from two runs whose RF phase differs by 90 degrees. The IF phase
moves by +90 degrees when IF = RF - LO and by -90 degrees when RF and LO are swapped, whatever the
output polarity. A step further than 30 degrees from either fails, as does a missing phase.
``make swap`` runs the study on ``benches/swap.sp``, which ``benches/make_swap.py`` writes. The
table below gives run rf_lo_swap (``runs/rf_lo_swap.md``).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Case
     - Expected
     - Read
     - Result
   * - normal
     - +1
     - +1
     - pass
   * - swapped
     - -1
     - -1
     - pass
   * - inverted
     - +1
     - +1
     - pass

7.3 Isolation at the cold corners
---------------------------------

The locked isolation row runs its 30 mismatch samples at tt, while the leak
dI = (gm/ID) / (1 + gm Rs) x dVth grows when cold, because gm at a fixed current is higher there
(design review case R2-1). The project's own row lo_if_isolation_cold therefore runs the same 30
seeds at the three cold CI corners in ``signoff run signoff/mixer.toml``, where every sample must
reach 35 dB. ``make mc-cold`` runs the isolation bench with the same seeds at tt and at the three
cold corners through ``signoff sim`` and prints the 95% table. The table
below gives run isolation_cold (``runs/isolation_cold.md``), on the earlier sizes at commit
6e4c7c1, where the 95% column is the value that 95% of the samples reach, interpolated between
samples.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Worst (dB)
     - Worst sample
     - 95% reach (dB)
     - Below 35 dB
   * - tt
     - 40.50
     - 9
     - 42.04
     - 0
   * - ff_cold_high
     - 39.14
     - 9
     - 40.72
     - 0
   * - ss_cold_low_rchigh
     - 39.77
     - 9
     - 41.26
     - 0
   * - fs_cold_high
     - 39.31
     - 9
     - 40.86
     - 0

The same seed is the worst at every corner, and the cold corners cost up to 1.4 dB. The worst tt
sample is also estimated by hand as (4/pi) dI RL \|H_IF(855 MHz)\| against the 0.4 V differential
LO, with dI, RL and \|H_IF\| from the analytic bench run on the same seed. Its operating point gives
dI = 20.94 uA, RL = 585 ohm and \|H_IF(855 MHz)\| = 0.2856, so 39.07 dB against 40.50 dB from the
bench, 1.44 dB apart and inside the study's bound of 1.5 dB. The estimate assumes square-wave
commutation. At vlo = 0.2 V both switches of a pair share the current through part of each LO
period, so the fundamental of the commutated imbalance lies below (4/pi) dI and the bench reads
more isolation than the estimate.

7.4 LO amplitude
----------------

``make losweep`` runs the conversion and two-tone benches at tt with vlo of 0.1, 0.15, 0.2 and
0.25 V. The table below gives run lo_sweep (``runs/lo_sweep.md``), on the earlier sizes at commit
6e4c7c1, beside Table 1 of "A 900 MHz High Gain Low Noise Figure Down Converter Mixer for Wireless
Applications".

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 16 20 12

   * - vlo (V)
     - Gain (dB)
     - Reference gain (dB)
     - IIP3 (dBm)
     - Reference IIP3 (dBm)
     - IM3 slope
   * - 0.1
     - 9.48
     - 7.59
     - -1.18
     - -3.25
     - 2.98
   * - 0.15
     - 12.16
     - 11.70
     - 0.14
     - -8.86
     - 2.99
   * - 0.2
     - 13.25
     - 13.04
     - 1.42
     - -12.29
     - 3.00
   * - 0.25
     - 13.81
     - 13.47
     - 2.13
     - -23.77
     - 3.00

The gain rises with the LO amplitude and flattens above 0.2 V, as the reference's does, because a
larger swing commutates the quad faster. IIP3 here rises with the LO amplitude, where the
reference's falls by 20 dB. In this design IIP3 is set by the degenerated transconductor, and the
common-source node under the on switch rises with the LO crest (0.289 V at vlo = 0.1 V and
0.408 V at 0.25 V in the analytic bench at tt), which leaves M1 and M2 more headroom. The
reference gives no mechanism for its trend. The study gates nothing.

7.5 Settling of the bias network
--------------------------------

``make settling`` runs the drift bench at every CI corner and fits A + B exp(-t/tau) to the mean
of v(ibias) over each IF period after the first. The table below gives run bias_settling
(``runs/bias_settling.md``), on the earlier sizes at commit 6e4c7c1, with the time constant that
the decks compute beside the fitted one.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - (Rb + 2 Zref)(Cc + Cgg) (ns)
     - Fitted drift (ns)
     - Difference (%)
   * - tt
     - 100.4
     - 99.5
     - +0.88
   * - ss_hot_low
     - 107.5
     - 106.5
     - +0.94
   * - ss_cold_low_rchigh
     - 115.4
     - 114.6
     - +0.74
   * - ff_cold_high
     - 97.1
     - 96.4
     - +0.75
   * - ff_hot_low_rclow
     - 88.4
     - 88.1
     - +0.39
   * - sf_hot_low
     - 108.4
     - 107.5
     - +0.84
   * - fs_cold_high
     - 95.9
     - 95.2
     - +0.84
   * - ss_hot_low_rchigh
     - 131.1
     - 130.3
     - +0.65

The same study runs the two-tone bench at ff_cold_high and fs_cold_high after 3 and after 30 time
constants (design review case DR5). The IM3 slope read 2.994 to 2.995 dB/dB, and IIP3 after
3 time constants lay within 0.001 dB of the run after 30 at both corners. After 3 time constants
the floor beside the IM3 products lies 39.6 dB (ff_cold_high) and 39.9 dB (fs_cold_high) below
them in run mixer_schematic on the present sizes, so the 20 dB margin holds.


7.6 Extracted transconductor and quad
-------------------------------------

The transconductor (gm_pair) and the quad (lo_quad) are drawn as matched arrays (Primitives,
Section 3) and extracted with resistance and capacitance by ``signoff extract``. ``make hybrid``
puts both extractions into the schematic mixer in place of M1, M2, MREF and M3 to M6, and runs
every bench at tt on it and on the schematic. The results below are from run hybrid
(``runs/hybrid.md``) at commit 60d5942, with the 0.51 um degeneration unit and the bandwidth
reading of Section 5.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Hybrid
     - Difference
   * - conversion gain (dB)
     - 13.043
     - 12.779
     - -0.264
   * - supply current (mA)
     - 3.141
     - 3.130
     - -0.37%
   * - IIP3 (dBm)
     - 1.212
     - 0.888
     - -0.324
   * - input noise (nV/rtHz)
     - 2.578
     - 2.708
     - +0.130
   * - IF bandwidth (MHz)
     - 253.9
     - 241.9
     - -12.0
   * - LO-to-IF isolation, mismatch sample 1 (dB)
     - 45.06
     - 42.07
     - -2.99
   * - input P1dB (dBm)
     - -8.49
     - -8.70
     - -0.21

The supply current lies within 2% and the gain within 0.3 dB of the schematic. The current holds
because the reference's source path is drawn at 30 times that of one side (29.9 times in the
extraction, 34.92 against 1.178 and 1.161 ohm). The source path of a side counts with the
degeneration in the design equations, 1.17 ohm against the drawn 10.11 ohm, and takes 0.19 dB off
the analytic gain at tt (run analytic_gain). The remaining loss comes from the wiring capacitance
on the gates, 67 fF on g1 in the extraction. The gate resistance of each side is 16.1 ohm by the
layout checker, and the 972 resistors of the gate paths contribute 0.736 nV/rtHz to the hybrid's
noise at 45 MHz, against 0.731 nV/rtHz from sqrt(4kT (Rga + Rgb)).

The isolation of a mismatch sample falls by 3.0 dB on the hybrid. The quad is drawn in one row with
its pins at the left end, which leaks the LO at the IF even with no mismatch, and the mixer layout
must draw the quad and its LO and IF routes symmetric. The item stands on the pending list.

Run ci_cost (``make cost``, ``runs/ci_cost.md``, on 6c05298 with the benches' new settings) timed
every bench three times at tt on the hybrid and on the schematic in the same form, with each lever
alone and all together, on a machine whose load average read 3.8 to 5.1. A conversion run took 32.7 s
on the hybrid at 1/32 and 3 time constants and 17.9 s at the bench's own 1/16 and 2, against 2.1 s on
the schematic. The count holds the 30 isolation samples at tt and the same 30 at each of the three
cold corners of the row lo_if_isolation_cold, the balanced bench, and the load and quad faults. A
whole ``.ci/run`` on two cores is projected at 54.7 minutes without the levers and 33.6 minutes
with them, within the 45-minute budget and over the 22-minute target that leaves room for the
layout's own network. The 120 isolation runs take 57% of it and the 8 two-tone runs 36%. That item
stands on the pending list.


7.7 The drawn mixer at tt
-------------------------

Run extracted_cost (``make extracted``, ``runs/extracted_cost.md``, on e7806c8) ran every bench once
at tt on the R+C extraction of the drawn mixer (Section 8) and on the schematic beside it, each at
its bench's own step and settling. The figures are listed below with the specification's limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Schematic
     - Extracted
     - Difference
   * - conversion gain (dB)
     - at least 8
     - 13.011
     - 12.485
     - -0.526
   * - supply current (mA)
     - at most 4
     - 3.142
     - 3.134
     - -0.008
   * - balanced gain (dB)
     - at least 8
     - 13.016
     - 12.507
     - -0.509
   * - IIP3 (dBm)
     - at least -10
     - 1.195
     - 1.008
     - -0.188
   * - LO-to-IF isolation, sample 1 (dB)
     - at least 35
     - 45.137
     - 44.470
     - -0.667
   * - input P1dB (dBm)
     - stretch, at least -20
     - -8.491
     - -8.544
     - -0.054
   * - input noise at 45 MHz (nV/rtHz)
     - at most 4
     - 2.578
     - 2.827
     - +0.249
   * - IF bandwidth (MHz)
     - at least 100
     - 253.9
     - 237.1
     - -16.8

The extraction costs 0.53 dB of gain at tt, within the 0.6 dB that the plan allows, and every row
holds at tt. The other corners are in Section 8.1 and the gain's loss by cause in Section 8.3.
Without mismatch that drawing read 44.22 dB of isolation at tt (2.46 mV of LO at the IF, from
``signoff sim signoff/mixer.toml isolation --corner tt --samples 0``), where the schematic reads
236 dB, so the layout itself leaks the LO (Section 8.2).

The runs took 35 to 185 times the schematic's, and one CI sign-off on the extracted mixer was
projected at 132.7 minutes on two cores, against the 45-minute budget and the 60 minutes that a CI
run may take. Of its 16607 resistors, 14803 lay on vss. Magic treats the block's substrate as one
region and joins every cell's bulk terminals and tap contacts through it, and on a copy of the
conversion deck the LU fill-in fell from 32994 to 5850 with those resistors shorted (for
diagnosis only). The n-well rings of the primitives datasheet, Section 2, split that region into
one a part, and with them every row is judged on the extraction in CI (Section 8.1).


8. Layout
=========

``pangem/mixer_layout.py`` draws the top cell mixer, and ``python -m pangem gds mixer`` writes it to
``build/gds/mixer.gds``. The parameter file names the library cell of each part under ``parts``,
and the generator places those cells as instances under their own names and wires them in the top
cell from the pins that each cell labels. No device is drawn in the top cell. A part naming a cell
outside the library, a missing or unknown part, or a cell without the pins of its part stops the
build with one line that names the parameter file.

The layout is mirror symmetric about a vertical axis at x = 0 in the column of parts listed below,
from the bottom up. Coordinates are in um.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Orientation
     - Box
     - Area (um2)
   * - coupling CC1, CC2
     - couple_pair
     - turned 270 degrees, gate spines up
     - -43.77, 0.00 to 43.76, 134.08
     - 11736
   * - degeneration RS1, RS2, RSR1 to RSR3
     - degen_array
     - as drawn
     - -35.95, 137.08 to 35.48, 205.70
     - 4902
   * - transconductor M1, M2, MREF
     - gm_pair
     - as drawn
     - -24.40, 209.70 to 23.23, 257.18
     - 2261
   * - quad M3 to M6
     - lo_quad
     - as drawn, its LO tracks crossed at the axis
     - -13.67, 263.68 to 13.67, 283.85
     - 551
   * - loads RL1, RL2
     - load_pair
     - as drawn
     - -5.51, 287.85 to 5.04, 296.80
     - 94
   * - gate bias RB1, RB2
     - bias_pair
     - as drawn, left of the pair
     - -35.38, 207.20 to -29.07, 222.85
     - 99
   * - replica switch MREP
     - replica
     - as drawn, left of the pair
     - -32.80, 227.35 to -30.07, 235.16
     - 21
   * - LO sense RC1, RC2
     - sense_pair
     - mirrored, left of the quad
     - -26.35, 271.61 to -20.04, 299.26
     - 174
   * - decoupling CB
     - decouple_cap
     - as drawn, right of the quad
     - 20.04, 274.61 to 47.92, 302.74
     - 784

The small parts stand beside the column. The gate bias resistors (bias_pair, -35.38, 207.20 to
-29.07, 222.85) and the replica switch MREP (the nfet cell replica, -32.80, 227.35 to -30.07, 235.16)
sit left of the transconductor by its reference pins. The LO sense resistors (sense_pair, mirrored
so that their pins face the LO line) stand left of the quad, and the decoupling capacitor
(decouple_cap) right of it. The areas are those that signoff's LVS reports for each cell
(CELL.area_um2). The parts alone take 20623 um2,
of which the coupling capacitors take 57%, and the wiring, the gaps and the n-well rings the rest
of the block's 28254 um2.

The drain exits of the quad leave x1 on the left and x2 on the right, and the LO lines likewise,
so every pair of lines mirrors about the axis. The LO lines run on met2 from the top edge to the
quad's gate tracks. The IF lines run on met4 straight up over the quad, 0.4 to 1.4 um either side
of the axis, from the quad's IF tracks to the loads' tracks, so that each crosses both LO tracks
alike, and then jog out to the IF ports on met3, 6.0 to 7.2 um either side of the axis. The ports lie on the block's edge: lo_p, if_p, vdd, if_n and lo_n at the
top, rf_p and rf_n at the bottom, ibias on the left and vss on both sides. Every ring is joined to
its neighbours on met1, and the degeneration's return leaves on met4.

The wiring is listed below by net.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - s1, s2
     - met4 strap from the degeneration's met3 spine to the pair's source spine, 4 to 12.7 um wide,
       landing on a via stack 4 um wide
   * - x1, x2
     - met2 exit 4.7 um tall beside the quad, then met3 3 um wide down to the drain spine
   * - if_p, if_n
     - met4 1 um wide over the quad to the loads, then met4 and met3 1.2 um wide to the top edge
   * - vdd
     - met3 6.47 um wide from the loads' supply track to the top edge
   * - vss
     - met4 6 um wide from the degeneration's spine to both edges, and met1 straps 1 and 2 um wide
       between the rings
   * - sr
     - a met2 ballast of 88 squares, 0.3 um wide, then met3 3 um wide to the degeneration's chain
   * - g1, g2, lo_p, lo_n, ibias, locm, xr
     - met2 to met4, 0.8 to 1.2 um wide, and met4 2.5 um wide onto the gate spines

The exits of x1 and x2 keep the quad track's own width of 1.2 um for the 0.9 um over its ring.
The paths below were worked out by nodal analysis of the R network in the extraction that
``signoff run signoff/mixer.toml --only pex -D mixer_layout=build/gds/mixer.gds`` writes, with the
wiring of the cells themselves, by a script outside the repository. No command here reproduces
them yet.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ohm)
   * - sources of M1 to RS1
     - 1.752
   * - sources of M2 to RS2
     - 1.649
   * - source of MREF to RSR1
     - 51.06, 30.0 times the mean of the sides
   * - drains of M1 to the quad
     - 3.807
   * - drains of M2 to the quad
     - 3.822
   * - quad to RL1
     - 5.582
   * - quad to RL2
     - 4.983

Each drain and load path lies below 1% of the 623 ohm load. The reference's source wire carries a
met2 ballast of 88 squares, so that its path stays 30 times a side's with the mixer's wiring
counted. Without it the reference read 40.56 ohm.

Each part stands in a closed n-well ring, 0.9 um wide and 0.35 um outside its p-tap ring, with an
n-tap ring on li1 and met1 inside it. The rings of the column join on met1 lanes either side of the
axis, the others to their neighbour, and the highest ring of the column reaches the vdd riser
through via stacks either side of the axis. The rings added 366 um2 and the quad's crossing 920 um2,
and the block measures 92.99 by 303.86 um, 28254 um2.

``signoff run signoff/mixer.toml --only drc,lvs,pex`` finds no DRC error in the kit's KLayout deck
or in Magic's full rules, matches 22 devices and 9 ports in LVS with sizes, and extracts 4206
resistors, 2390 of them on vss. ``make lef`` writes ``build/lef/mixer.lef`` with the nine pins.
``make floorplan`` draws the floorplan and the layout from the GDS into ``build/doc/``.

8.1 Extracted results at the CI corners
---------------------------------------

``.ci/run`` on a clean clone of commit 013fc48, held to two cores, judged every row on the R+C
extraction of the drawn mixer at the eight CI corners, with the 30 isolation samples at tt and the
90 of the cold-corner row, and ended ``SIGNOFF PASS``. An 8-core ``signoff run`` of the same drawing
(commit 0f4b2f1 with the crossed quad uncommitted) read the same figures.
The schematic figures are those of run mixer_schematic (``make results``, commit 9b2f190, at 1/32
of the period and 3 time constants) and, for isolation, of run isolation_cold (``make mc-cold``,
commit 6e4c7c1).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst (where)
     - Extracted, worst (where)
     - Margin of the extracted
   * - supply current (mA)
     - at most 4
     - 3.219 (fs_cold_high)
     - 3.150 (fs_cold_high)
     - 0.850
   * - conversion gain (dB)
     - at least 8
     - 10.11 (ff_hot_low_rclow)
     - 9.526 (ff_hot_low_rclow)
     - 1.526
   * - IIP3 (dBm)
     - at least -10
     - -3.46 (ss_hot_low_rchigh)
     - -3.326 (ss_hot_low_rchigh)
     - 6.674
   * - input noise (nV/rtHz)
     - at most 4
     - 3.214 (ff_hot_low_rclow)
     - 3.495 (ff_hot_low_rclow)
     - 0.505
   * - IF bandwidth (MHz)
     - at least 100
     - 221.3 (ss_hot_low_rchigh)
     - 202.0 (ss_hot_low_rchigh)
     - 102.0
   * - LO-to-IF isolation, 30 samples at tt (dB)
     - at least 35
     - 40.50 (sample 9)
     - 37.31 (sample 10)
     - 2.31
   * - LO-to-IF isolation, 90 samples at the cold corners (dB)
     - at least 35
     - 39.14 (ff_cold_high, sample 9)
     - 35.90 (ff_cold_high, sample 10)
     - 0.90
   * - balanced gain at tt (dB)
     - at least 8
     - 13.055
     - 12.538
     - 4.538
   * - input P1dB at tt (dBm), stretch
     - at least -20
     - -8.53
     - -8.547
     - 11.45

The extracted figure at each corner is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (dB)
     - supply (mA)
     - IIP3 (dBm)
     - noise (nV/rtHz)
     - bandwidth (MHz)
   * - tt
     - 12.530
     - 3.133
     - 1.025
     - 2.829
     - 237.2
   * - ss_hot_low
     - 11.184
     - 3.135
     - 0.161
     - 3.421
     - 228.9
   * - ss_cold_low_rchigh
     - 14.242
     - 3.131
     - -0.562
     - 2.396
     - 213.1
   * - ff_cold_high
     - 14.161
     - 3.125
     - 0.834
     - 2.445
     - 241.4
   * - ff_hot_low_rclow
     - 9.526
     - 3.131
     - 0.848
     - 3.495
     - 265.5
   * - sf_hot_low
     - 10.751
     - 3.124
     - -0.570
     - 3.409
     - 231.3
   * - fs_cold_high
     - 13.854
     - 3.150
     - 0.615
     - 2.444
     - 240.1
   * - ss_hot_low_rchigh
     - 11.404
     - 3.126
     - -3.326
     - 3.357
     - 202.0

The extraction costs 0.584 dB of gain at ff_hot_low_rclow, within the 0.6 dB that the plan
allows, and 0.48 dB at tt (Section 8.3), so the row keeps 1.5 dB of margin. The isolation rows
lose 3.2 dB at tt and 3.2 dB at the cold corners, because the layout leaks LO of its own
(Section 8.2), which adds to each sample's mismatch, and the cold-corner row keeps 0.90 dB of
margin. The noise rises by 0.28 nV/rtHz at its worst corner and the bandwidth falls by 19 MHz,
and their causes at tt are in Section 8.3. Before the IF lines were moved over the quad and its
LO tracks crossed, the same rows read within 0.4 dB of these (gain 9.495 dB, isolation 36.94 and
35.84 dB, in a like run on commit 33cab1a with the n-well rings uncommitted).

8.2 The LO leak without mismatch
--------------------------------

Run quad_leak (``make leak``, ``runs/quad_leak.md``) runs the isolation bench at tt without
mismatch on the drawn mixer's extraction, as extracted and with groups of its parasitics left out,
and on the schematic with the extracted quad or the extracted transconductor alone in it. The
schematic reads 236 dB, so every leak below comes from the layout. The drawn mixer now reads
51.41 dB (1.08 mV), against the 55 dB asked. The steps below took it there from 44.21 dB, each
measured with the same bench (``signoff sim signoff/mixer.toml isolation --corner tt --samples 0``).

.. list-table::
   :header-rows: 1

   * - Drawing
     - Mixer (dB)
     - Quad alone in the schematic (dB)
   * - IF and LO lines in mirrored lanes side by side beside the quad
     - 44.21
     - 47.35
   * - IF lines over the quad, crossing both LO tracks alike
     - 45.23
     - 47.35
   * - quad's LO tracks crossed at the axis, bridge pads of 0.8 um
     - 44.60
     - 45.34
   * - bridge pads of 3 um with via2 in rows and columns (as drawn)
     - 51.41
     - 64.18
   * - the crossed LO tracks 1 um apart instead of 0.14 um
     - 51.96
     - 48.81

In the first drawing each LO line coupled more to the IF line on its own side, and the four
capacitances between the LO and IF nets left 1.860 fF of imbalance, C(lo_p, if_p) + C(lo_n, if_n)
- C(lo_p, if_n) - C(lo_n, if_p), from the routes alone. A mirrored pair of lines cannot cancel
this, because the quad's own symmetry exchanges lo_p with lo_n and x1 with x2 but keeps each IF
net, so a mirrored pair of IF lines beside a mirrored pair of LO lines adds to the direct pairs
only. Over the quad the imbalance is 0.031 fF or less. The same symmetry asks that each LO track of
the quad take the other's place in the mirror, which two tracks at two heights across the whole row
cannot do. The tracks now cross at the axis (the primitives datasheet, Section 3), and x1 and x2
each run over their own half at one height. With pads of 0.8 um the bridge's via2 added 2.04 ohm to
the path from lo_n to B alone, so the quad's two halves were switched unlike and the leak grew; with
pads of 3 um the paths from lo_p to C and from lo_n to B differ by 0.10 ohm.

The rest of the leak is carried by the capacitance between lo_p and lo_n together with the gates'
resistance. Leaving out the extraction's capacitors between lo_p and lo_n alone raises the
isolation to 62.43 dB, shorting the LO nets' resistors, the gate poly among them, to 58.67 dB, and
both, with every other coupling left out too, to 72.36 dB. Magic puts the 7.83 fF between the two
nets on four pairs of nodes of 1.957 fF each, one of them a gate terminal of lo_p
(lo_p__label7xt13), so the extracted network is not mirror symmetric where the drawing is. Spacing the
crossed tracks 1 um apart lowered that capacitance to 6.37 fF and moved the mixer by 0.55 dB, while
the quad alone fell by 15 dB, so the last figures follow where the extraction places its coupling
more than the drawing. The 55 dB asked is not met.

A hand check of the mechanism in the same run: the routes' imbalance added alone from lo_p to if_p
in the schematic leaks 0.0052 mV against 0.0059 mV by hand (omega dC vlo |Z|, the load's 577.8
ohm in parallel with the bench's 1 pF), and in the first drawing 0.313 mV against 0.354 mV for its
1.860 fF, a ratio of 1.13 each time.

8.3 The gain loss by cause and the checks by hand
-------------------------------------------------

Run gain_loss (``make loss``, ``runs/gain_loss.md``) puts each parasitic of the extraction alone
into the schematic and runs the conversion bench at tt. The path resistances come from nodal
analysis of the extraction's resistors between the device terminals at both ends.

.. list-table::
   :header-rows: 1

   * - Added to the schematic
     - Value
     - Gain against the schematic (dB)
   * - wiring capacitance of if_p and if_n, to vss
     - 48.19 and 49.38 fF
     - -0.010
   * - gate resistance of M1 and M2
     - 26.48 and 24.85 ohm
     - -0.036
   * - source path of M1 and M2 to the degeneration
     - 1.752 and 1.649 ohm
     - -0.378
   * - return path of the degeneration to the vss pin
     - 0.486 ohm
     - -0.003
   * - drain route of M1 and M2 to the quad
     - 3.485 and 3.485 ohm
     - -0.032
   * - load route from the quad to RL1 and RL2
     - 7.308 and 7.263 ohm
     - +0.077
   * - every one of them together
     -
     - -0.378
   * - the drawn mixer's extraction
     -
     - -0.482

The parasitics one at a time sum to -0.382 dB against the extraction's -0.482 dB, 0.100 dB apart,
within the 0.3 dB asked. The source path costs most, because its 1.7 ohm adds 17% to each side's
10.2 ohm of degeneration. Each side's bias current, the supply less the mean of its IF
output over the last IF period over its load (577.8 ohm from the kit's model, with the load route
added on the extraction), reads 1.5357 and 1.5336 mA on the extraction against 1.5428 and 1.5427 mA
on the schematic at tt, -0.46% and -0.59%, within the 2% asked. As a check of that reading, the two
sides with the 50 uA bias source come within 0.21% of the bench's supply current on the schematic
and 0.45% on the extraction.

The same run puts each parasitic into the static bench. The noise rises by 0.25 nV/rtHz on the
extraction, of which the gate resistance of M1 and M2 alone gives 0.16 and the source path 0.04, and
the bandwidth falls by 16.7 MHz, of which the IF wiring capacitance gives 10.6 MHz and the load
route 3.1 MHz. The parts sum to 0.20 nV/rtHz and 14.6 MHz, and no bound is set on these. By hand,
the schematic's 253.87 MHz against the 275.4 MHz of 577.8 ohm and 1 pF alone means 1.085 pF at each
output, and 48.8 fF more moves the pole to 242.9 MHz, against 243.26 MHz from the bench.

The degeneration's return path by hand, along the vss spine on met3 (53.57 by 4 um, fed evenly and
tapped at its middle) and the 6 um met4 strap to the edge, is 0.401 ohm against 0.486 ohm from the
extraction, a ratio of 1.21, within the 1.5 asked. The resistor rows' own tracks are left out of
the hand figure.

The IF nets' capacitance by hand (``python -m pangem.wiring build/gds/mixer.gds
build/extracted/mixer.spice if_p if_n``, the kit's area and fringe coefficients to the substrate
over each net's traced metal) is 25.56 and 24.79 fF against 48.19 and 49.38 fF extracted, ratios of
1.89 and 1.99, outside the 1.5 asked. The extraction holds about 30 fF of each IF net's capacitance
to x1 and x2, most of it between the quad's interleaved drain and source fingers, which a route
over open substrate does not count. With 48.8 fF and the bench's 1 pF on the 577.8 ohm load, the
output pole lies at 263 MHz by hand, and the static bench reads 237.2 MHz at tt (Section 8.1),
where the switches' junction and overlap capacitance also load the output.


9. Not yet built
================

The following parts of the mixer are carried on the pending list (``signoff/pending``):

* the 22-minute CI target of design review case R3-1 (22.2 minutes on two cores, case DR9)
* the transient noise bench for the SSB noise figure
* the crossings of the specification's ranges
* the 200-sample Monte Carlo (``make mc``)
* the planted faults of the mixer and the judgement by the full-corner configuration
* the xschem symbol and the Verilog-A model of the mixer
* the LO leak of the layout without mismatch, 51.41 dB against the 55 dB asked (Section 8.2)
* the transient check of the bandwidth, with the conversion gain at a 100 MHz IF

The following are not met or not run, and stand here and in Section 8.3 only:

* the IF nets' capacitance by hand within a factor of 1.5 of the extraction (1.89 and 1.99)
