.. ==================================================================
.. mixer.rst  Datasheet of the Gilbert mixer schematic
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
capacitors for the AC coupling. The block exists as a schematic only (``cells/mixer/mixer.sch``,
sized by ``cells/mixer/params.py``). No layout has been drawn, so every figure in this datasheet
comes from the schematic with the kit's models and includes no parasitics.

The transconductor is a pseudo-differential pair, M1 and M2, each degenerated to vss by a
res_high_po resistor (RS1, RS2). There is no tail source, which saves about 0.2 V of headroom.
rf_p and rf_n reach the gates (g1, g2) through the MiM capacitors CC1 and CC2. The drains (x1, x2)
feed the cross-coupled quad M3 to M6. M3 and M6 drive if_p, M4 and M5 drive if_n, lo_p drives M3
and M5, and lo_n drives M4 and M6. The loads RL1 and RL2 are res_high_po resistors from vdd to
if_p and if_n.

The gates are biased from the ibias node through the res_high_po resistors RB1 and RB2. The
reference MREF has the gate length of M1 and 2 of its 60 fingers (N = 30), and its source returns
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
       itself reads 3.133 mV at tt (run mixer_schematic), because the coupling capacitor and
       the gate load it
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
that will draw it.

.. list-table::
   :header-rows: 1
   :widths: 20 14 36 30

   * - Element
     - Instances
     - Drawn size
     - Value
   * - Transconductor
     - M1, M2
     - nfet_01v8, L 0.3, W 306 in 60 fingers of 5.1
     - 91.8 um2 of gate a side
   * - Reference
     - MREF
     - nfet_01v8, L 0.3 (ref_length, equal to gm_length), W 10.2 in 2 fingers of 5.1
     - N = 30
   * - Replica switch
     - MREP
     - nfet_01v8, L 0.15, W 5.0 in 1 finger
     -
   * - Switching quad
     - M3 to M6
     - nfet_01v8, L 0.15, W 80 in 16 fingers of 5
     -
   * - Degeneration
     - RS1, RS2
     - res_high_po, W 5.73, L 0.5, 10 units in parallel
     - Rs 10.11 ohm, 8.75 to 11.44 ohm over the passive corners
   * - Reference degeneration
     - RSR1 to RSR3
     - the same unit, 3 in series
     - 303.4 ohm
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

The bias time constant Rb (Cc + Cgg) is 90.0 ns at the high passive corner, with Cgg taken as
0.764 pF from the kit's oxide thickness, against a budget of 100 ns. The resistors are taken at
30 C, so Rb reads about 5% low at 125 C. ``pangem/design.py`` rounds seven time constants up to
whole IF periods, which gives a settling time of 644 ns (29 periods of 45 MHz). Every transient bench
reads its windows after this time, and the value reaches the benches as ``tsettle`` in the bench
parameters that the build writes.


5. Benches
==========

The benches are ngspice decks under ``benches/``, run by ``signoff sim`` on the schematic. The
conversion and static figures are computed by ``pangem/analysis.py`` and the swap figures by
``pangem/study.py``, while the analytic deck prints its own. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 13 33 27 27

   * - Bench
     - Analysis
     - Window
     - Figures
   * - conversion
     - transient, -40 dBm at 900 MHz, one copy single ended and one balanced
     - settling, then two windows of 4 IF periods (88.9 ns each)
     - gain_db (the lower drive), gain_single_ended_db, gain_balanced_db, supply_ma, floor_db,
       rf_pin_mv
   * - static
     - .op, .ac and .noise with lo_p at Vcm + vlo and lo_n at Vcm - vlo
     - 1 MHz to 2 GHz, 40 points a decade, noise read at 45 MHz
     - bw_mhz, noise_nv, gain_45_db
   * - analytic
     - .op with the LO at its crest, and .ac at 900 MHz
     - one point
     - supply, drop, load_current, core_current, gm, degeneration, tail, switch_vdsat, divider
   * - swap
     - transient, six copies (normal, RF and LO swapped, LO inverted, each with RF at 0 and
       90 degrees)
     - settling, then one window of 4 IF periods
     - sign_normal, sign_swapped, sign_inverted

The conversion bench runs its two copies side by side, each with its own vdd source. The FFT is
coherent with a rectangular window on 4096 points. Each drive is read in two consecutive windows,
and the run fails if the gain of the two windows differs by more than 0.05 dB, because the bias
would then still be settling. The bench prints floor_db, the median FFT bin relative to the IF
tone, and fails when that floor is not 20 dB below the tone. supply_ma is the largest mean vdd
current over the two copies and the two windows. rf_pin_mv is the 900 MHz amplitude at rf_p of the
single-ended copy in the second window. The RF, LO and IF frequencies reach every deck as the
parameters frf, flo and fif, which the build writes from ``pangem/design.py``.

bw_mhz is the upper frequency where the differential IF gain falls 3 dB below the largest gain of
the sweep. A sweep that never falls 3 dB below that maximum fails. The input high-pass of the gate
network lies above the 1 MHz start of the sweep, so the first point is not used as the reference.
noise_nv is the input-referred noise at 45 MHz, and the contribution of each device at 45 MHz is
printed in the run log.


6. Results on the schematic
===========================

The table below gives run mixer_schematic (``runs/mixer_schematic.md``), which ran the conversion
and static benches on the schematic at the eight CI corners, the seven locked ones and the
project's own ss_hot_low_rchigh.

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
     - 13.26
     - 13.261
     - 13.262
     - 3.139
     - 2.589
     - 258.3
     - -121.8
     - 3.133
   * - ss_hot_low
     - 11.95
     - 11.954
     - 11.955
     - 3.155
     - 3.135
     - 249.6
     - -124.3
     - 3.133
   * - ss_cold_low_rchigh
     - 14.91
     - 14.911
     - 14.913
     - 3.175
     - 2.187
     - 231.2
     - -121.7
     - 3.133
   * - ff_cold_high
     - 14.51
     - 14.507
     - 14.509
     - 3.118
     - 2.240
     - 263.4
     - -118.8
     - 3.132
   * - ff_hot_low_rclow
     - 9.84
     - 9.839
     - 9.841
     - 3.100
     - 3.217
     - 293.4
     - -121.0
     - 3.130
   * - sf_hot_low
     - 11.59
     - 11.588
     - 11.589
     - 3.072
     - 3.134
     - 253.1
     - -123.1
     - 3.133
   * - fs_cold_high
     - 14.51
     - 14.512
     - 14.514
     - 3.227
     - 2.231
     - 261.1
     - -120.6
     - 3.133
   * - ss_hot_low_rchigh
     - 12.29
     - 12.288
     - 12.287
     - 3.146
     - 3.071
     - 220.9
     - -124.4
     - 3.132

The design review set the schematic targets below, which keep a margin for the layout. The
specification's own limits apply to the extracted netlist (the PANGEM architecture, Section 3).

.. list-table::
   :header-rows: 1
   :widths: 18 34 22 26

   * - Figure
     - Target on the schematic
     - Worst in run mixer_schematic
     - Corner
   * - gain_db
     - at least 8.6 dB
     - 9.84 dB
     - ff_hot_low_rclow
   * - noise_nv
     - at most 3.5 nV/rtHz
     - 3.217 nV/rtHz
     - ff_hot_low_rclow
   * - bw_mhz
     - at least 100 MHz
     - 220.9 MHz
     - ss_hot_low_rchigh
   * - supply_ma
     - at most 3.6 mA at sf_hot_low
     - 3.072 mA
     - sf_hot_low

The corner ss_hot_low_rchigh is the project's own, added to the seven locked CI corners because
the load's headroom is least there (design review case R2-2). The highest supply current of the
run is 3.227 mA, at fs_cold_high. Note that the balanced and single-ended gains differ by at most
0.002 dB at every corner, as expected of a correctly cross-coupled quad.


7. Studies
==========

The studies print their tables and gate nothing but their own tests. Each writes its report under
``runs/``.

7.1 Analytic gain and largest load
----------------------------------

The analytic gain is (2/pi) Gm RL with Gm = gm / (1 + gm Rs), multiplied by the coupling divider
(the magnitude of v(g1)/v(rf_p) at 900 MHz). The largest load is
RLmax = 2 (vdd - v(x1) - Vdsat) / ID, where Vdsat is that of the on switch and ID is the core
current of both sides. Both follow "A 900 MHz High Gain Low Noise Figure Down Converter Mixer for
Wireless Applications" Section II and equations (16), (20) and (21), and both are computed from
the analytic bench. ``make analytic`` runs the study. At tt the FFT gain of the conversion bench must lie between
5 dB below and 0.5 dB above the analytic gain, and RL must lie below RLmax at every corner. The
table below gives run analytic_gain (``runs/analytic_gain.md``).

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 10 14 12 10 10

   * - Corner
     - RL (ohm)
     - RLmax (ohm)
     - RL below RLmax
     - analytic gain (dB)
     - FFT gain (dB)
     - gap (dB)
     - window
   * - tt
     - 577
     - 839
     - yes
     - 16.10
     - 13.26
     - -2.84
     - pass
   * - ss_hot_low
     - 595
     - 704
     - yes
     - 14.98
     -
     -
     -
   * - ss_cold_low_rchigh
     - 638
     - 762
     - yes
     - 17.72
     -
     -
     -
   * - ff_cold_high
     - 571
     - 958
     - yes
     - 17.08
     -
     -
     -
   * - ff_hot_low_rclow
     - 520
     - 684
     - yes
     - 14.03
     -
     -
     -
   * - sf_hot_low
     - 599
     - 690
     - yes
     - 15.04
     -
     -
     -
   * - fs_cold_high
     - 567
     - 968
     - yes
     - 17.05
     -
     -
     -
   * - ss_hot_low_rchigh
     - 674
     - 709
     - yes
     - 15.93
     -
     -
     -

The study also runs the analytic bench over the full-corner set, its eight corners each at -40,
27 and 125 C and at 1.62, 1.8 and 1.98 V. The project's own corner ss_hot_low_rchigh repeats nine
of those 72 points, so 63 distinct points are judged. RL lies below RLmax at every point, and
the least margin of RLmax over RL is 5.2%, at ss with high passives, 125 C and 1.62 V (RL 674 ohm,
RLmax 709 ohm), which is the corner ss_hot_low_rchigh.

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


8. Not yet built
================

The following parts of the mixer are carried on the pending list (``signoff/pending``):

* the mixer layout, clean in DRC and LVS, and every figure on the extracted netlist
* the two-tone bench for IIP3
* the isolation bench with its 30 mismatch seeds, also at the cold corners
* the compression bench for the input P1dB
* the transient noise bench for the SSB noise figure
* the crossings of the specification's ranges
* the 200-sample Monte Carlo (``make mc``)
* the LO sweep from 0.1 to 0.25 V
* the planted faults of the mixer and the judgement by the full-corner configuration
* the views of the mixer (LEF, xschem symbol and Verilog-A model)
* the transient check of the bandwidth, with the conversion gain at a 100 MHz IF
