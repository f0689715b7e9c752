.. ==================================================================
.. primitives.rst  Datasheet of the layout primitives
.. ==================================================================

==========
Primitives
==========

The primitives are functions of the pangem package that draw into a klayout.db layout from a
parameter set. Every rule value they use is held in ``pangem/tech.py`` beside the name of the rule
in the kit's Magic technology file or KLayout deck. The row geometry that the nfet unit and the
matched array share (contact strips, dummy ties, gate bars and the bounds below) is drawn by
``pangem/primitives/rows.py``. No kit PCell, Magic generator or kit macro is called or copied.

A parameter file is checked in full when it is read, so ``python -m pangem gds``,
``python -m pangem netlist`` and the layout checker refuse a bad file alike, with one line that
names the file and the reason, and write nothing. Every count and size has an upper bound that no
real cell reaches, which stops a typing error before it draws for minutes. The bounds are listed
below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Largest value
   * - width of one finger
     - 100 um
   * - gate length
     - 20 um
   * - gates of one cell, dummies included
     - 2000
   * - dummies at each row end
     - 8
   * - rows (multiplier of the nfet unit, pattern rows of an array)
     - 32
   * - unit_fingers of an array
     - 64
   * - track_width of an array
     - 5 um
   * - a size of a block
     - 10000 um, or 1000 for a count (a name ending in _fingers or _units)

The guard ring also refuses a hole in which any n-diffusion lies more than 15 um from the tap
(LU.2). An array's ballast is at most 2000 squares and its spines at most 10 um wide.


1. nfet_01v8 unit
=================

The unit is a row of gate fingers on one diffusion, with shared source and drain strips between
the fingers. Every strip is contacted over its whole width and carries a met1 stripe, which runs
to the source bus below the row or to the drain bus above it. The fingers are joined by a poly bar
contacted in li1 on the drain side, and on the source side too where both ends are asked for. The
li1 strap ends in a met1 gate pad beside the row. The lower bar is joined to the upper one only
through the fingers, so Magic's extraction reads the same gate resistance with one end or both
contacted (319 ohm for six fingers of 10.2 um by 0.3 um, in a scratch build of this session). A
gate contacted at both ends in that sense is drawn by the matched array of Section 3.

Dummy gates close each end of the row. Each dummy's gate is tied to the diffusion strip at its end
of the row, so it is off and its three terminals share one net, and LVS drops it as a shorted
dummy. A multiplier above 1 stacks rows, mirrored in pairs so that neighbouring rows share a bus.
The gate pads are joined on met1 at the left, the source buses at the right, and the drain buses
on met2 over the rows where there are more than two rows. The unit keeps every layer clear of an
outline that a guard ring can take as its hole.

The parameters are listed below. Lengths are in um and on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - width
     - diffusion width of one finger
     - at least 0.42 (difftap.2)
   * - length
     - gate length
     - at least 0.15 (poly.1a)
   * - fingers
     - gate fingers in each row
     - a whole number of at least 1
   * - multiplier
     - rows, connected in parallel
     - a whole number of at least 1, default 1
   * - dummies
     - dummy gates at each end of a row
     - a whole number of at least 0, default 0
   * - gate_contacts
     - ``one`` (drain side) or ``both`` ends of the fingers
     - ``one`` or ``both``, default ``both``
   * - bus_width
     - width of the source and drain buses
     - 0.32 to 0.76, default 0.40

The terminals are labelled on met1 as below.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Shape
   * - d
     - drain bus of the first row
   * - g
     - gate pad of the first row
   * - s
     - source bus of the first row

The contacted finger pitch is the gate length plus 0.28 um (licon.1 and twice licon.11), and the
buses are centred 0.60 um from the diffusion edge, which is also the mirror line between rows.


2. Guard ring
=============

The guard ring is a closed ring of tap under p implant, contacted by licon all round and covered by
li1 and met1 of the same width, with mcon between them. The implant encloses the tap by 0.125 um
on both edges (psd.5a). The ring is labelled on met1 at the middle of its bottom side.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
   * - inner
     - the box that the ring encloses
     - none
   * - width
     - ring width on tap, li1 and met1
     - 0.34 um, at least 0.25 um
   * - net
     - label on met1
     - vss


3. Matched array
================

The matched array places several nfet_01v8 devices in rows of unit fingers, for devices that must
share one centroid. Each device is named by a capital letter and given by its
(drain, gate, source) nets in lower case. A row is written as a pattern string with one letter for
each unit, and a unit is unit_fingers gate fingers of that device. unit_fingers is one even count
for every device, or a table by device. An even unit has a source strip at both ends and its drain
strips inside it. An odd unit ends on its drain, so it must stand alone in its island.

A space in a pattern breaks the diffusion. Units written next to each other without a space share
the strip between them, and they must therefore have the same source net. A parameter file that
places units of two source nets side by side is refused with the row and the two letters. Each
diffusion row is closed at both ends by dummy gates. The dummies at a row end are tied in li1
through a poly bar below the row to the end strip, and LVS drops them as shorted dummies. The finger
width is one value or a table by device, and a row holds devices of one width.

The diffusion gap between gates is widened to ``max(0.28, 0.48 - length)`` um, rounded up to the
5 nm grid. The first term is a contacted strip (licon.1 and twice licon.11). The second keeps two
contact pads of 0.27 um (licon.1 and twice licon.8) on neighbouring fingers 0.21 um apart (poly.2).
With that gap each run of neighbouring fingers on one gate net gets a contacted poly bar of its
own above the diffusion, whatever the pattern. The bar carries a licon and an mcon on every finger
and is strapped in li1 and met1. A met1 riser at every finger lands on the met2 gate track of its
net above the row.

Where gate_contacts is both, every finger is also contacted at its lower end, 0.55 um below the
diffusion and below the dummy ties. The lower bar is strapped in li1, 1.5 um deep, to a met1 link
beside each end of the island, and the links join the upper met1 strap outside the diffusion. An
island must then hold one gate net, and islands stand 0.92 um apart to hold both links.

Each source and drain strip is contacted over the finger width and carries a met1 stripe. With
routing tracks, the stripe runs down to the met2 track of its net below the row. A row then has one
track for each net, with the source tracks nearest the diffusion and the drain tracks below them.
The first track on each side lies 0.60 um from the diffusion, and tracks are placed at a pitch of
track_width plus 0.14 um (m2.2). With routing bands, which needs gates contacted at both ends, the
sources and drains of the row's own devices run as met2 bands over the diffusion, and each stripe
lands vias on its own band. The bands fill the height of the stripes, from the first device's
source at the bottom to the last device's source at the top, so that a mirrored pair finds its
bands at mirrored heights. A band or gate track then runs only from its spine to the farthest
island of its net. Every crossing of a stripe or riser with its own band or track carries as many
vias as fit.

Rows are stacked upwards in the order given and centred on one vertical axis, which keeps the
centroid of a symmetric pattern. A row that cannot be centred on the 5 nm grid is refused. A net on
more than one row is joined by a met1 spine outside the guard ring, on the left or, for the nets
listed in right_spines, on the right. The spines of sources and drains take spine_width where bands
are drawn, and every other spine the track width. Metal wider than 3 um keeps 0.28 um from its
neighbours (m1.3b, m2.3b). A net with bands has its pin on met1 halfway up its spine, so that the
spine feeds the rows above and below alike. Any other net has a met2 pin at the left end of its
track in the middle row. A net named in ballast reaches its pin through a met2 meander of the given
squares, 0.30 um wide, beside the left spines. The array is placed in the guard ring of Section 2,
labelled with the bulk net, and no device may use that net.

The parameters are listed below. Lengths are in um, and widths, length, track_width and spine_width
are on the 5 nm grid. matched, rf and gate_resistance are declarations read by the layout checker
(Section 5), and the parameter file of an array must give matched and rf.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - width
     - diffusion width of one finger, or a table by device
     - at least 0.42 (difftap.2), one width a row
   * - length
     - gate length
     - at least 0.15 (poly.1a)
   * - unit_fingers
     - gate fingers of one unit, or a table by device
     - an even whole number of at least 2, or in a table at least 1, odd units alone in their island
   * - rows
     - a list of pattern strings, bottom row first
     - at least one, letters of declared devices, each declared device placed
   * - devices
     - capital letter with its (drain, gate, source) nets
     - nets other than the bulk net
   * - dummies
     - dummy gates at each end of every diffusion row
     - a whole number of at least 1, default 1
   * - bulk
     - net of the guard ring
     - default vss
   * - gate_contacts
     - ``one`` (upper bar) or ``both`` (upper and lower bars)
     - default one, both only with one gate net an island
   * - routing
     - ``tracks`` below the rows or ``bands`` over the diffusion
     - default tracks, bands only with gate contacts at both ends
   * - track_width
     - width of the met2 tracks
     - at least 0.32 (via.1a and m2.5), default 0.40
   * - spine_width
     - width of the met1 spines of sources and drains where bands are drawn
     - from the track width to 10, default the track width
   * - right_spines
     - nets whose spine stands on the right
     - nets of the array, default none
   * - ballast
     - one source net and the met2 squares between its track and its pin
     - 1 to 2000 squares, one net
   * - matched
     - groups whose members must share one centroid, a member being one letter or letters
       joined by ``+``
     - at least two members in a group, declared letters, no letter twice in a group
   * - rf
     - devices whose gates must lie inside the guard ring
     - declared letters, each at most once, or none
   * - gate_resistance
     - devices held to the extracted gate-resistance limit
     - declared letters, each at most once, default none

The four array cells are listed below. Each has one dummy at each row end and the bulk net vss.
gm_pair and lo_quad carry the sizes of the mixer's transconductor, its bias reference and its
switches (Mixer, Section 4). The gate area of a device is its units x unit fingers x width x length,
as worked by hand in test_array.py.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows, bottom first
     - Unit fingers
     - width x length
     - Gate area per device (um2)
   * - small_pair
     - ``ABBA``
     - 2
     - 1 x 0.15
     - A 0.6, B 0.6
   * - gm_pair
     - | ``A B``
       | ``C``
       | ``B A``
     - A 18, B 18, C 1
     - A and B 8.5 x 0.3, C 10.2 x 0.3
     - A 91.8, B 91.8, C 3.06 (1:30)
   * - lo_quad
     - ``ABBA DCCD``
     - 4
     - 10 x 0.15
     - A, B, C and D 12 each
   * - bias_mirror
     - | ``BBBBBBBBBB``
       | ``BBBBBABBBBB``
       | ``BBBBBBBBBB``
     - 2
     - 1 x 0.3
     - A 0.6, B 18 (1:30 by units)

gm_pair is drawn for its extracted resistance. Its gates are contacted at both ends, and its
sources and drains run as bands to spines 4 um wide, those of B mirroring those of A on the right.
The reference C sits in the middle row on the common centroid of A and B. Its source path is drawn
at 30 times that of one side, through a ballast of 203 squares, so that the mirror keeps its ratio
when the path's resistance is counted with the degeneration. The fingers are 8.5 um wide because
30 fingers of 10.2 um read 21.98 ohm a side in a first drawing (tracks below the rows) and 20.86 ohm
with the routing above, both over the limit of Section 5. The reference keeps one finger of 10.2 um, which makes N = 30 by width. The
extracted figures of gm_pair are given in Section 5.

4. Cells
========

The three nfet cells place the nfet unit inside the guard ring, with the ring labelled ``b`` as
the bulk terminal, and their schematic is the kit's nfet_01v8 symbol. The four array cells of
Section 3 place a matched array inside the ring labelled vss, with one nfet_01v8 symbol for each
device. The sizes of each cell come from its parameter file. The drawn gate area of each nfet cell,
measured on the layout with klayout.db, equals fingers x width x length x multiplier
(test_nfet.py). Two builds of a cell give the same GDS byte for byte, because the GDS is written
without time stamps.

.. list-table::
   :header-rows: 1

   * - Cell
     - width x length
     - fingers
     - multiplier
     - dummies
     - gate contacts
     - gate area (um2)
   * - nfet_min
     - 0.42 x 0.15
     - 1
     - 1
     - 0
     - one
     - 0.063
   * - nfet_quad_unit
     - 5 x 0.15
     - 8
     - 1
     - 1
     - both
     - 6.0
   * - nfet_large
     - 5 x 0.18
     - 24
     - 2
     - 1
     - both
     - 43.2

The results below are from the run primitives_signoff (runs/primitives_signoff.md) on commit
01e02ac. Every cell passed drc (KLayout deck and Magic full rules), lvs, pex and lef. The run ends
``SIGNOFF OPEN`` because the mixer has no layout yet and its rows stand on the pending list, so
no cell is signed off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Cell area (um2)
     - Extracted wiring (fF)
   * - nfet_min
     - 8.82
     - 0.93
   * - nfet_quad_unit
     - 51.55
     - 12.68
   * - nfet_large
     - 199.78
     - 63.14
   * - small_pair
     - 38.01
     - 9.55
   * - gm_pair
     - 2261.47
     - 329.75
   * - lo_quad
     - 393.72
     - 105.95
   * - bias_mirror
     - 242.68
     - 66.29


5. Layout checker
=================

The layout checker (``python -m pangem.checker``) holds each cell to four invariants taken from its
parameter file, three on its GDS and one on the netlist that signoff extracts from it. It extracts the connectivity of the layout itself, from diffusion, tap,
poly, contacts, li1, met1, met2 and their labels, and finds each gate as poly over diffusion with
its gate net, the nets of the diffusion on both sides, its diffusion row and its area. An nfet
cell declares its one device on (d, g, s) as RF with the bulk net b, and asks for dummies where
its dummies parameter is above 0. An array cell gives matched and rf in its parameter file
(Section 3) and always asks for dummies.

The invariants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Invariant
     - Holds when
   * - centroid
     - For each matched group, the centroid of gate area is found for each declared member from
       the gates of its devices, dummies excluded. The spread of a group is the largest distance
       between two of its member centroids. The worst spread over the groups must be at most
       the locked tolerance of 5 nm (centroid tolerance_um in spec/invariants.toml). A cell
       with no group passes.
   * - dummies
     - The outermost gate at both ends of every diffusion row is a dummy, a dummy being a gate
       whose gate and both diffusion sides are one net. It is checked where the parameter file
       asks for dummies.
   * - guard_ring
     - Every gate of a declared RF device lies in the hole of a closed ring of tap under p
       implant whose net is the bulk net. A cell with no RF device passes.
   * - gate_resistance
     - For each device declared under gate_resistance, the resistance from its gate pin to all
       of its gate terminals tied together, found by nodal analysis of the R network in
       build/extracted/CELL.spice, is at most the locked 20 ohm (gate_resistance max_ohm in
       spec/invariants.toml). The gate terminals are the fingers whose gate is on the device's
       gate net and whose diffusion is on its drain and source, so shorted dummies are left out.
       A cell that declares no device passes without a netlist.

An invariant that cannot be evaluated fails and gives its reason. This covers a missing,
unreadable or truncated layout, a layout without the named cell or without any gate, a gate that
is not a rectangle or has no diffusion on two opposite sides, two devices on the same nets, and a
member or RF device with no gate in the layout. For gate_resistance it also covers a missing or
garbled extracted netlist (any line inside the subcircuit that is not read), a netlist without the
cell's subcircuit, a resistor that is not finite and positive, a gate net with terminals but no
resistor, and a gate terminal that the network does not reach from the pin. A bad parameter file gives one failing line
(``parameters``) that names the file and the reason, as ``python -m pangem gds`` does. A missing
or garbled invariants file, or a centroid tolerance that is not a finite positive number, stops the
checker with an error.

``make check`` builds the GDS and netlists of the cells, extracts them with ``signoff extract`` and
runs the checker on every cell of the library. It
prints one line for each cell and invariant, with pass or FAIL and the figure behind it, then the
count of invariants that hold. It exits non-zero if any invariant misses. lo_quad declares the groups A and
B, C and D, A+C and B+D, and A+D and B+C, and gm_pair the groups A and B, and A+B and C, of which the
run reports the worst. gm_pair declares A and B under gate_resistance. The results of the
run primitives_signoff are given below, as the checker printed them.

.. list-table::
   :header-rows: 1

   * - Cell
     - centroid
     - dummies
     - guard_ring
     - gate_resistance
   * - nfet_min
     - ``no matched group declared``
     - ``no dummy asked for by the parameter file``
     - ``1 RF gates in a closed p-tap ring on b``
     - ``no device declared``
   * - nfet_quad_unit
     - ``no matched group declared``
     - ``1 of 1 diffusion rows closed by dummies``
     - ``8 RF gates in a closed p-tap ring on b``
     - ``no device declared``
   * - nfet_large
     - ``no matched group declared``
     - ``2 of 2 diffusion rows closed by dummies``
     - ``48 RF gates in a closed p-tap ring on b``
     - ``no device declared``
   * - small_pair
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``1 of 1 diffusion rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - gm_pair
     - ``worst A+B | C 0.0 nm (limit 5.0 nm)``
     - ``5 of 5 diffusion rows closed by dummies``
     - ``72 RF gates in a closed p-tap ring on vss``
     - ``worst B 16.13 ohm (A 16.11 ohm, limit 20.00 ohm)``
   * - lo_quad
     - ``worst A+D | B+C 0.0 nm (limit 5.0 nm)``
     - ``2 of 2 diffusion rows closed by dummies``
     - ``32 RF gates in a closed p-tap ring on vss``
     - ``no device declared``
   * - bias_mirror
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``3 of 3 diffusion rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``

Magic extracts the gate of each finger as one terminal at the middle of the finger. A finger
contacted at both ends is therefore modelled as two paths in parallel, each of one poly contact
(152 ohm in the kit's Magic technology file) and half the finger's poly (48.2 ohm/sq), which is
W/(4L) squares of poly where a distributed line gives W/(12L). test_gate_extracted.py compares the
extracted networks with both hand figures, and the lumped one must agree within a factor of 1.5.
The distributed one misses by about three, and those cases are listed as expected misses. The
figures below were printed by that test's functions on the extraction of ``make pex`` at commit
01e02ac, whose gate figures the run primitives_signoff printed alike.

.. list-table::
   :header-rows: 1

   * - Path
     - Extracted (ohm)
     - Lumped hand (ohm)
     - Distributed hand (ohm)
   * - gm_pair, gate of A (36 fingers of 8.5 um, both ends)
     - 16.11
     - 11.59
     - 5.27
   * - gm_pair, gate of B
     - 16.13
     - 11.59
     - 5.27
   * - case gate_both_ends (4 fingers of 8.5 um)
     - 115.6
     - 104.4
     - 47.5
   * - case gate_one_end (the same, upper end only)
     - 220.7
     - 208.7
     - 151.8
   * - gm_pair, source path of A
     - 1.178
     - 0.982
     -
   * - gm_pair, source path of B
     - 1.161
     - 0.982
     -
   * - gm_pair, source path of C (ballast of 203 squares)
     - 34.92
     - 31.54
     -

Contacting the upper end only doubles the extracted gate resistance of the case (1.91 times), where
a distributed line would give four times. The hand figure of a source path adds the contacts, mcons
and vias of the source strips, each band from the spine to the middle of its island, and half the
spine from the pin. The reference's path is 29.9 times the mean of the two sides.

The planted fault guard_ring_opened (tests/faults/guard_ring_opened.patch) opens the right side of
the guard ring 0.5 um below its top side. The faults check of signoff applies it to a copy of the
project, builds the layouts, runs ``make check`` there and expects the output to contain
'outside a closed p-tap ring'. The fault was caught in the run primitives_signoff.
