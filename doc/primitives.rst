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
     - 8, or 4 in a resistor array
   * - rows (multiplier of the nfet unit, pattern rows of an array)
     - 32, or 16 in a capacitor array
   * - unit_fingers of an array
     - 64
   * - track_width of an array
     - 5 um, or 10 um in a resistor or capacitor array
   * - body length of a resistor
     - 100 um
   * - units of a resistor array, dummies included
     - 400
   * - side of a capacitor's top plate
     - 100 um
   * - units of a capacitor array
     - 256
   * - space between units
     - 10 um in a resistor array, 20 um in a capacitor array
   * - a size of a block
     - 10000 um, or 1000 for a count (a name ending in _fingers or _units)

The guard ring also refuses a hole in which any n-diffusion lies more than 15 um from the tap
(LU.2). The ballast of a matched or resistor array is at most 2000 squares, and the spines of a
matched array are at most 10 um wide.


1. nfet_01v8 unit
=================

The unit is a row of gate fingers on one diffusion, with shared source and drain strips between
the fingers. Every strip is contacted over its whole width and carries a met1 stripe, which runs
to the source bus below the row or to the drain bus above it. The fingers are joined by a poly bar
contacted in li1 on the drain side, and the li1 strap ends in a met1 gate pad beside the row. Where
both ends are asked for, a second bar is contacted on the source side below the dummy ties, 0.53 um
from the diffusion. Its li1 strap runs out under the pad's column, where a met1 link comes down
from the pad, as the lower bars of the matched array (Section 3) are linked. Rows that share a
source bus share this bar, which is centred on the bus, so the source bus lies 0.615 um from the
diffusion instead of 0.6 um. The gate resistance that signoff extracts for six fingers of 10.2 um
by 0.15 um (cases nfet_gate_one and nfet_gate_both) is listed below. The test
``test_a_unit_contacted_at_both_ends_reads_below_six_tenths_of_one_end`` in
``tests/test_gate_extracted.py`` holds both ends below 0.6 times one end. Magic lumps each
finger's gate at its middle, so the ratio stays near one half rather than the quarter of a
distributed line.

.. list-table::
   :header-rows: 1

   * - Contacted ends
     - Extracted gate resistance
   * - one
     - 398.6 ohm
   * - both
     - 204.9 ohm, 0.51 of one end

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
on both edges (psd.5a). The ring is labelled on met1 at the middle of its bottom side, unless the
bulk net already has a pin of its own in the cell. The tap distance of LU.2 is measured to the box
that holds the n-diffusion of the hole. A hole without diffusion, as in the resistor and capacitor
arrays, is not held to it.

The parameters are listed below.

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
   * - diffusion
     - the box that holds every n-diffusion in the hole, or none
     - the whole hole
   * - label
     - whether the net is labelled on the ring
     - yes

Magic extracts the substrate under a cell as one region of 4.4 kohm/sq and lays its resistors
along x, so the bulk terminals of devices in one column share a node, and every contact of the
ring's top and bottom sides lands on that network. The network reduction then leaves a dense
mesh on the bulk net (809 resistors on 69 nodes in gm_pair, 700 on 63 in lo_quad), which carries
most of the LU fill-in of the extracted transconductor and quad. In run substrate_network
(``make fill``, ``runs/substrate_network.md``) shorting the bulk net of both cells in a copy of the
hybrid mixer takes the fill-in from 17005 to 6523, and shorting any other net removes at most
17.7% (ga in gm_pair).

The ring was drawn in several ways in a scratch copy of commit 6c05298, each cell DRC and LVS clean
unless said otherwise, and the hybrid mixer measured at tt with Magic's own netlist. None is kept,
because each cut in fill-in comes from a weaker substrate tie, which lowers the LO-to-IF isolation.
The variants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Variant
     - fill-ins
     - isolation (dB)
     - Result
   * - every ring contacted all round, as drawn
     - 17005
     - 42.07
     - kept
   * - lo_quad's ring contacted on its left and right sides only
     - 14951
     - 41.81
     - worst bulk path 1042 against 105 ohm, not kept
   * - both rings contacted on their left and right sides only
     - 15064
     - not run
     - worst bulk path of gm_pair 613 against 71 ohm, not kept
   * - gm_pair's ring contacted on its top and bottom only
     - not run
     - not run
     - 23.3 um from a contact to n-diffusion, refused by the LU.2 check
   * - pwell drawn under gm_pair's rows
     - 17005
     - not run
     - Magic reads no pwell layer, and the netlist is unchanged
   * - substrate cut under gm_pair's bottom row
     - not run
     - not run
     - the row's bulk splits off, LVS fails
   * - floating n-well strips between gm_pair's rows, lo_quad's ring on two sides
     - 10620
     - 41.65
     - untapped n-well fails DRC (nwell.4)

In the drawn mixer the substrate of the whole block is one region, which joins every part's bulk
terminals and tap contacts: 14803 of the extraction's 16607 resistors lie on vss, and the
conversion deck's fill-in is 32994. Closed n-well rings tied to vdd were drawn round the parts in
the mixer's top cell, in a copy of commit fc4ce72, DRC and LVS clean, and split that region into
one a part. The results at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 14 12 14

   * - Variant
     - resistors (on vss)
     - fill-ins
     - isolation, samples 1 and 2 (dB)
     - bulk to vss, quad and pair (ohm)
     - area (um2)
   * - as drawn
     - 16607 (14803)
     - 32994
     - 44.47, 43.88
     - 19, 19
     - 26968
   * - rings round degen_array, gm_pair and lo_quad
     - 4290 (2478)
     - 17954
     - 44.52, 43.81
     - 121, 80
     - 26968
   * - rings round every part
     - 4206 (2390)
     - 17351
     - 44.50, 43.80
     - 122, 80
     - 27334

The gain (12.497 against 12.485 dB) and the supply current did not move, and the conversion run
took 26 s against 72 s. In the extraction each part's bulk then reaches vss only through its own
ring, because Magic models no substrate below the n-well, so the coupling between the parts through
the substrate under the n-well is therefore not in the extracted netlist.

The rings round every part are kept in the mixer's top cell (``WELLED`` in
``pangem/mixer_layout.py``). With them, ``signoff run signoff/mixer.toml -j 7`` on commit 33cab1a
with the ring drawing uncommitted (committed unchanged next) judged every row on the extracted
netlist at the eight CI corners in 12.5 minutes: the 30 isolation samples at tt read 36.94 dB at
worst (sample 13) and the 90 samples at the cold corners 35.84 dB (sample 13 at ff_cold_high),
against 35 dB. The isolation rows were not run at every corner on the extraction without rings,
so the two drawings are compared on the two samples above only.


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

An array drawn with crossed set holds one row whose pattern read backwards puts each device's
partner where the device stands, such as the quad's ``ABBA DCCD``, which exchanges A with D and B
with C and so lo_p with lo_n and x1 with x2. Every track is then drawn so that its mirror image
about the row's middle is its partner's. A source or drain net that the mirror exchanges keeps to
the half of its devices, at one height with its partner. The exchanged gate nets cross between the
middle islands, which stand 8.08 um apart in the quad for it: the net on the upper track at the left
steps down on met2, and the other bridges over it on met3, landing on a pad of 3 um at each end with
via2 in rows and columns. The net that stands on the lower track at the left, and an exchanged net
whose devices lie on the right, have their pins at the right end of the track, mirroring their
partners' at the left, and the tracks' two ends mirror too. In the quad's own extraction, run
quad_leak (``make leak``, ``runs/quad_leak.md``) finds the gate paths from lo_p to A and from lo_n
to D both 229.613 ohm, and from lo_p to C and from lo_n to B 231.404 and 231.303 ohm. In a scratch
drawing with pads of 0.8 um, solved the same way, the latter two differed by 2.04 ohm, and the
isolation of the quad alone in the schematic fell from 47.35 to 45.34 dB (Section 8.2 of the mixer
datasheet).

The parameters are listed below. Lengths are in um, and widths, length, track_width and spine_width
are on the 5 nm grid. matched, rf and gate_resistance are declarations read by the layout checker
(Section 8), and the parameter file of an array must give matched and rf.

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
   * - crossed
     - tracks that the row's mirror exchanges cross at its middle
     - true or false, default false, with one row of an even count of islands, routing tracks, gates
       contacted at one end, one pair of gate nets exchanged at most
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
with the routing above, both over the limit of Section 8. The reference keeps one finger of 10.2 um, which makes N = 30 by width. The
extracted figures of gm_pair are given in Section 8.

4. res_high_po array
====================

The resistor array places several res_high_po devices in rows of units, where every unit has one
body width and length and the width is one that the kit models. Each device is named by a capital
letter, and a row is written as a pattern string with one letter for each unit. A device given by
two nets has all of its units in parallel, with the first net on the upper head of every unit. A
device given by three or more nets is a chain of units in series through those nodes, and the rows
must place one unit for each link. The units of a chain alternate in orientation, so that
neighbours in the chain have their shared node on the same side. An inner node of a chain may not
be the bulk net or a net of any other device.

A row is one run of units at a pitch of the width plus space, closed at both ends by dummy units
whose heads are both tied to the bulk net. Each unit is a strip of poly whose body lies under the
polyres marker, with a head at each end. A head carries a row of licon slots, li1 over its whole
area and mcons, and its met1 runs over the head out to the met2 track of its net, with vias where
the two cross. The nets of the lower heads have their tracks below the row and those of
the upper heads above it. The first track begins 0.10 um beyond the end of the body, over the head,
and the others are stacked outwards 0.28 um apart (m2.3b).

Rows are stacked upwards in the order given, at one pitch set by the tallest row with its tracks
and 0.60 um between rows, so that a pattern symmetric in rows keeps its centroid. Rows are centred
on one vertical axis, and a row that cannot be centred on the 5 nm grid is refused. psdm, npc and
rpm are each drawn as one box over the poly of the whole array. The array is placed in the guard
ring of Section 2, whose hole stands 1.00 um from the resistor poly and at least 0.50 um from the
outermost track. Every track of the bulk net lands on the ring through vias where it crosses it.

A net with tracks in more than one place is joined by a spine. By default the spines are drawn on
met1 outside the ring on the left, each as wide as its track and at least 0.80 um, and 0.28 um
apart. With spines set to ``centre`` or to a list of nets, they are drawn on met3 over the middle
of the array, from left to right in the order of the list, 0.40 um apart (m3.3cd), and every track
lands via2 on its own spine. Every row is then fed from its centre, which halves the wiring to the
far units. The via2 and met3 values are those of Section 5. The bulk net has a spine only where a
device uses it. A net with a spine has its pin halfway up the spine, on met1 or met3, and any other
net has a met2 pin at the left end of its track. A net named in ballast reaches its pin through a
met2 meander, as in the matched array. The ring is labelled with the bulk net where the bulk has no
pin of its own.

The rules that the array is drawn to are listed below, with their values in um from
``pangem/tech.py``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value (um)
     - Kit rule
   * - body width
     - 0.35, 0.69, 1.41, 2.85 or 5.73
     - the widths of the kit's model, the least being P+ poly.1a
   * - head beyond the body
     - 2.16
     - licon.1c + li.5
   * - licon slot
     - 0.19 x 2.0
     - licon.1b, licon.1c
   * - slot to slot
     - 0.52
     - licon.2b, at the slot count of the kit's generator
   * - poly around a slot
     - 0.08
     - licon.8a
   * - resistor poly to resistor poly
     - 0.21
     - poly.2
   * - resistor poly to diffusion or tap
     - 0.48
     - poly.9
   * - rpm around the resistor poly
     - 0.20
     - rpm.3
   * - npc around the resistor poly
     - 0.10
     - as the kit grows it
   * - psdm around the resistor poly
     - 0.20
     - as the kit grows it with rpm
   * - least body length
     - 0.51
     - P+ poly.1a, as Magic reads the body

The least body length is 0.51 um rather than the 0.35 um of P+ poly.1a. Magic reads the body
0.08 um shorter at each end, as the kit's generator draws the marker, and holds what remains to
0.35 um. The mixer's degeneration was lengthened from 0.5 to 0.51 um for that reason.

The parameters are listed below. Lengths are in um and on the 5 nm grid. matched is read by the
layout checker (Section 8).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - width
     - body width of every unit
     - one of the kit's widths above
   * - length
     - body length between the heads
     - at least 0.51
   * - rows
     - a list of pattern strings without spaces, bottom row first
     - at least one, letters of declared devices, each device placed, a chain once for each link
   * - devices
     - capital letter with its two nets, upper head first, or the nodes of a chain
     - lower-case nets, none twice in a device, no two devices with a unit between the same nets
   * - matched
     - groups whose members must share one centroid, as in the matched array
     - at least two members in a group, declared letters, no letter twice in a group, only with
       dummies
   * - dummies
     - dummy units at each end of every row
     - a whole number of at least 0, default 1, at least 1 with matched groups
   * - bulk
     - net of the guard ring and the dummies
     - default vss, not an inner node of a chain
   * - space
     - body to body within a row
     - at least 0.21 (poly.2), or 0.28 (m1.3b) at a width above 3, default 0.50
   * - track_width
     - width of the met2 tracks, one value or a table by net
     - at least 0.32 (via.1a and m2.5), or 0.37 (via2.1a and via2.4a) with met3 spines,
       default 0.80
   * - ballast
     - one signal net and the met2 squares between its track and its pin
     - 1 to 2000 squares, one net other than the bulk
   * - spines
     - ``side`` (met1 outside the ring), ``centre`` (met3 over the middle), or the joined nets from
       left to right on met3
     - default side, a list naming every joined net once


5. cap_mim_m3_1 array
=====================

The capacitor array places several cap_mim_m3_1 devices in rows of units, where every unit has one
top-plate size. Each device is named by a capital letter and given by its (top plate, bottom plate)
nets, and a row is written as a pattern string with one letter for each unit. Top plates are
routed on met3 tracks and bottom plates on met4 tracks, so a net may not be the top plate of one
device and the bottom plate of another. Such nets must be joined outside the array.

Each unit is a capm top plate over a met3 bottom plate, which encloses it by 0.30 um. Met4 straps
1 um wide cross the top plate at about 4 um pitch, the outer straps inside its edges by capm.4,
and each strap lands a via3 every 2 um along it. The straps are used rather than a full met4 cover,
because Magic counts met4 over the bottom plate as wiring capacitance even where the top plate
shields it. The straps run up past the top plate to the met3 track of the top plate's net above the
row, and the bottom plate runs down as a met3 tab to the met4 track of its net below the row, each
with via3 where it crosses its track. The first track above the row stands 1.50 um from the top
plates and the first below it 0.40 um from the bottom plates, and the tracks are stacked 0.40 um
apart (m3.3cd, m4.5ab).

Rows are stacked upwards at one pitch, set by the tallest row with its tracks and 1.60 um between
rows, and centred on one vertical axis as in the resistor array. The array takes no dummies. The
hole of the guard ring stands 1.50 um from the plates and tracks, so that a met3 pad on the ring
clears capm.11. A net with tracks in more than one row is joined by a spine 1 um wide outside the
ring. Top-plate nets have their spines on met4 on the left and bottom-plate nets on met3 on the
right, 0.40 um apart, so no track crosses a spine of its own layer. A net with a spine has its pin
halfway up the spine, and any other net at the outer end of its track. A plate net that is the
bulk net lands on the ring through a via stack where its tracks cross the ring.

The rules that the array is drawn to are listed below, with their values in um from
``pangem/tech.py``. The via2 and met3 values also serve the met3 spines of the resistor array.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value (um)
     - Kit rule
   * - least side of a top plate
     - 1.0
     - capm.1
   * - top plate to top plate
     - 0.84
     - capm.2a
   * - bottom plate to bottom plate
     - 1.2
     - capm.2b
   * - met3 around a top plate
     - 0.14
     - capm.3
   * - top plate around a via3
     - 0.14
     - capm.4
   * - via3 to a top plate
     - 0.14
     - capm.5
   * - via2 to a top plate
     - 0.10
     - capm.8
   * - unrelated met3 to a top plate
     - 1.34
     - capm.11 of Magic's rules
   * - via2 size and space
     - 0.20, 0.20
     - via2.1a, via2.2
   * - met2 around a via2, and in one direction
     - 0.04, 0.085
     - via2.4, via2.4a
   * - met3 width and space
     - 0.30, 0.30
     - m3.1, m3.2
   * - met3 around a via2
     - 0.065
     - m3.4
   * - via3 size and space
     - 0.20, 0.20
     - via3.1, via3.2
   * - met3 around a via3, and in one direction
     - 0.06, 0.09
     - via3.4, via3.5
   * - met4 width and space
     - 0.30, 0.30
     - m4.1, m4.2
   * - met4 around a via3
     - 0.065
     - m4.3

The parameters are listed below. Lengths are in um and on the 5 nm grid. The least space is set
by capm.2b between the bottom plates of neighbouring units.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - width
     - top plate of one unit, in x
     - at least 1.0 (capm.1)
   * - length
     - top plate of one unit, in y
     - at least 1.0 (capm.1)
   * - rows
     - a list of pattern strings without spaces, bottom row first
     - at least one, letters of declared devices, each device placed
   * - devices
     - capital letter with its (top plate, bottom plate) nets
     - two different lower-case nets, no two devices on the same pair, no net on both plates
   * - matched
     - groups whose members must share one centroid, as in the matched array
     - at least two members in a group, declared letters, no letter twice in a group
   * - bulk
     - net of the guard ring
     - default vss
   * - space
     - top plate to top plate within a row
     - at least 1.80, default 2.00
   * - track_width
     - width of the met3 and met4 tracks
     - at least 0.38 (via3.1 and via3.5), default 1.00


6. pnp_05v5 array
=================

The pnp array places pnp_05v5 units of one emitter size in a square grid inside one n-well, which
is the shared base. The emitter is a square of p diffusion of one of the two sizes that the kit
models, 0.68 um (sky130_fd_pr__pnp_05v5_W0p68L0p68) or 3.40 um (sky130_fd_pr__pnp_05v5_W3p40L3p40).
The core of the array is written as pattern strings of one length, a capital letter a unit, and
each letter is a device whose emitters share one net. Rings of dummy units surround the core, as
many as dummies asks, and the emitters of the dummies sit on the base net, so that each dummy is a
diode shorted to its base. A one to eight pair of a bandgap core is written as the rows ``BBB``,
``BAB`` and ``BBB``, which put the single unit A on the centroid of the eight units of B.

Each emitter carries a pnpid box of its own, 0.50 um round the diffusion, and the boxes of
neighbouring units do not touch. Magic reads a pnp device from each region of n-well under pnpid,
and one n-well under a single pnpid box holding several emitters was extracted as one device with
one emitter in a probe. With a box for each emitter, the n-well between them stays one well, so the
units share one base. An n-tap ring inside the well, 1.00 um from the emitters and their tracks,
contacts the base and carries its label, and the n-well encloses the ring's tap by 0.18 um beyond
its n implant. The collector is the substrate, contacted by the p-tap guard ring of Section 2, whose
hole stands 1.00 um outside the well.

Each emitter is contacted by licon and li1, and its met1 pad runs up to the met2 track of its net in
the channel above its row, with vias where the two cross. A channel holds one track for each net of
its row, and every row has the same channel, so that the units stand at one pitch in x and one in
y. The tracks of the dummies land on the base ring where they cross it. A net on more than one row
is joined by a met1 spine outside the collector ring, with its pin halfway up the spine, and any
other net has a met2 pin at the left end of its track.

The rules that the array is drawn to are listed below, with their values in um from
``pangem/tech.py``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value (um)
     - Kit rule
   * - emitter side
     - 0.68 or 3.40
     - the two emitters of the kit's models, which Magic tells apart by emitter area
   * - pnpid round each emitter
     - 0.50
     - one Magic device a well region, so the boxes must not touch
   * - n-well round an n tap or p diffusion
     - 0.18
     - nwell.5 and the pdiff surround of Magic's rules
   * - p tap to n-well
     - 0.13
     - Magic's psd to nwell spacing, held with 1.00
   * - licon in the emitter
     - 0.06 across, 0.08 along
     - licon.5c, li.5
   * - p implant round an emitter
     - 0.125
     - psd.5a

The parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range
   * - emitter
     - emitter side in um
     - 0.68 or 3.40
   * - rows
     - core pattern strings of one length, a letter a unit
     - at most 32 rows and 400 units with the dummies
   * - devices
     - a letter to the net of its emitters
     - one net a letter, never the base or the bulk
   * - matched
     - groups of members whose emitters must share one centroid, as in the matched array
     - needs dummies of at least 1
   * - dummies
     - rings of dummy units round the core
     - 0 to 2, default 1
   * - base
     - the well's net
     - default b, never the bulk
   * - bulk
     - the collector ring's net
     - default vss
   * - space
     - emitter to emitter in x
     - 1.28 to 10 um, default 1.50
   * - track_width
     - met2 tracks in the channels
     - 0.32 to 5 um, default 0.50

7. Cells
========

The four nfet cells place the nfet unit inside the guard ring, with the ring labelled ``b`` as
the bulk terminal, and their schematic is the kit's nfet_01v8 symbol. The four array cells of
Section 3 place a matched array inside the ring labelled vss, with one nfet_01v8 symbol for each
device. The sizes of each cell come from its parameter file. The drawn gate area of each nfet cell,
measured on the layout with klayout.db, equals fingers x width x length x multiplier
(test_nfet.py). Two builds of a cell give the same GDS byte for byte, because the GDS is written
without time stamps. The resistor and capacitor cells are described in Section 7.2.

The nfet cells are listed below.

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
   * - replica
     - 5 x 0.15
     - 1
     - 1
     - 0
     - one
     - 0.75

replica is the mixer's replica switch MREP, a single finger at the switches' length. It passed
drc, lvs, pex and lef in ``signoff run signoff/mixer.toml --only drc,lvs,pex,lef``, with a cell
area of 21.32 um2 and 2.72 fF of extracted wiring. It joined the library after the run below.

The results of the nfet and array cells below are from the run primitives_signoff
(runs/primitives_signoff.md) on commit 60d5942, after the lower gate bar of the nfet unit was
strapped (Section 1), which grew nfet_quad_unit and nfet_large.
Every cell passed
drc (KLayout deck and Magic full rules), lvs, pex and lef. The run ends ``SIGNOFF OPEN`` because
the mixer has no layout yet and its rows stand on the pending list, so no cell is signed off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Cell area (um2)
     - Extracted wiring (fF)
   * - nfet_min
     - 8.82
     - 0.93
   * - nfet_quad_unit
     - 51.65
     - 14.12
   * - nfet_large
     - 200.21
     - 66.71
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


7.1 Adding and building a cell
------------------------------

A cell is added in three steps: a folder ``cells/CELL`` with its parameter file ``params.py``, its
name in the ``[library]`` cells of ``signoff/implementation.toml``, and, for every kind but the nfet
unit, a plan of its devices and ports in the table of its kind in ``cells/schematics.py``, after
which ``make schematics`` types out ``cells/CELL/CELL.sch``. The plan is written apart from the
parameter file, so that LVS compares two views. The Makefile, the checker, the tests and
``cells/schematics.py`` all read the one list of ``[library]`` (``python -m pangem cells`` prints
it), and the script refuses a listed cell without a plan and a plan without a listed cell.

One cell is built and checked with the commands below, from the project's root.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
   * - GDS
     - ``make build/gds/CELL.gds`` (``python -m pangem gds CELL``)
   * - schematic netlist
     - ``make build/netlist/CELL.spice`` (``python -m pangem netlist CELL``)
   * - extracted netlist
     - ``signoff extract signoff/mixer.toml CELL``, written to ``build/extracted/CELL.spice``
   * - layout checker
     - ``python -m pangem.checker CELL``, after the extraction for the gate resistance
   * - DRC and LVS
     - ``make drc`` and ``make lvs``, which judge every cell of the library
   * - LEF
     - ``make build/lef/CELL.lef``

7.2 Resistor and capacitor cells
--------------------------------

The six resistor cells place a resistor array of Section 4 inside the ring, and the four capacitor
cells a capacitor array of Section 5, all with the bulk net vss. Their schematic holds one
res_high_po symbol for each device of parallel units with mult set to its units, one symbol for
each unit of a chain, and one cap_mim_m3_1 symbol for each capacitor with MF set to its units, all
at the width and length of one unit. load_pair, degen_array, bias_pair, sense_pair, couple_pair and
decouple_cap carry the sizes of the mixer's passive devices (Mixer, Section 4). res_small,
res_large, cap_small and cap_large are a small and a large size of each primitive.

The cells are listed below. A resistor is given by its nets and a capacitor as its top plate over
its bottom plate. Every resistor cell has one dummy at each row end, except res_large with two.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows, bottom first
     - Unit (um)
     - Devices
     - Matched groups
     - Mixer devices
   * - load_pair
     - ``AB``
     - 1.41 x 1.3
     - | A vdd to if_p, one unit
       | B vdd to if_n, one unit
     - none
     - loads RL1, RL2
   * - degen_array
     - | ``ABBCAAB``
       | ``ABBACBAAB``
       | ``BAACBBA``
     - 5.73 x 0.51
     - | A s1 to vss, ten units in parallel
       | B s2 to vss, ten units in parallel
       | C the chain sr, sra, srb, vss
     - | A and B
       | A+B and C
     - degeneration RS1, RS2 and the reference's RSR1 to RSR3
   * - bias_pair
     - ``AB``
     - 0.35 x 8
     - | A ibias to g1, one unit
       | B ibias to g2, one unit
     - none
     - gate bias RB1, RB2
   * - sense_pair
     - ``AB``
     - 0.35 x 20
     - | A lo_p to locm, one unit
       | B lo_n to locm, one unit
     - none
     - LO common-mode sense RC1, RC2
   * - res_small
     - ``ABBA``
     - 0.35 x 2
     - | A pa to m, two units in parallel
       | B pb to m, two units in parallel
     - A and B
     - none
   * - res_large
     - | ``ABBA``
       | ``BAAB``
     - 2.85 x 10
     - | A the chain pa, a1, a2, a3, m
       | B pb to m, four units in parallel
     - A and B
     - none
   * - couple_pair
     - | ``AB``
       | ``BA``
     - 60 x 30
     - | A g1 over rf_p, two units
       | B g2 over rf_n, two units
     - A and B
     - coupling CC1, CC2
   * - decouple_cap
     - ``A``
     - 20 x 20
     - A ibias over vss, one unit
     - none
     - bias decoupling CB
   * - cap_small
     - | ``AB``
       | ``BA``
     - 5 x 5
     - | A ta over ba, two units
       | B tb over bb, two units
     - A and B
     - none
   * - cap_large
     - | ``ABBA``
       | ``BAAB``
     - 40 x 40
     - | A ta over ba, four units
       | B tb over bb, four units
     - A and B
     - none

load_pair, bias_pair and sense_pair place one unit for each member, side by side between the
dummies, and declare no matched group. A common centroid needs two units a member, and the mixer's
loads, bias resistors and sense resistors are one unit each.

degen_array holds both sides of the degeneration and the reference's chain in one array. A and B
are ten units each in parallel and C is the chain of three, which makes the chain 30 times a side.
In every row A and B are mirror images of each other about the column of C units, and the
centroid of each lies on the middle C, so both sides also see the same wiring. The tracks of s1, s2
and vss are 4 um wide and fed from met3 spines over the centre of the array, in the order s1, sra,
vss, srb, s2. This keeps the wiring of a side near 0.3 ohm beside its 10 ohm (Section 7.3). The
chain's own track (sr) is narrowed to 1 um, and those of sra and srb to 2 um, so that the chain
stays 30 times a side with the wiring counted.

couple_pair draws each of the mixer's 60 um square coupling capacitors as two units of 60 x 30 um,
crossed in the rows ``AB`` and ``BA`` so that both share one centroid. The drawn top-plate area of
each capacitor equals the 60 um square. The cell's own schematic gives each capacitor as its two
units, and signoff's lvs compares the layout with that schematic. In a probe, signoff's lvs merged
the two parallel units and compared them with the mixer's single 60 um square without a fault. The
gates g1 and g2 take the top plates, away from the substrate.

Note that couple_pair holds 7200 um2 of top plate in a cell of 11736 um2. The channels between
the units, the tracks, the spines and the ring take the rest, and the area budget of the mixer
layout must plan for this overhead.

The area and extracted wiring capacitance of each resistor and capacitor cell are listed below.
They are signoff's CELL.area_um2 and CELL.wiring_fF from ``signoff run signoff/mixer.toml`` on
commit 28282b4, in which every one of the 17 cells of the library passed drc, lvs, pex and lef,
and the run primitives_signoff on commit 60d5942 printed them alike.

.. list-table::
   :header-rows: 1

   * - Cell
     - Cell area (um2)
     - Extracted wiring (fF)
   * - load_pair
     - 94.38
     - 7.82
   * - degen_array
     - 4901.87
     - 346.01
   * - bias_pair
     - 98.67
     - 4.99
   * - sense_pair
     - 174.33
     - 4.99
   * - res_small
     - 77.25
     - 7.31
   * - res_large
     - 1308.90
     - 77.69
   * - couple_pair
     - 11736.02
     - 688.28
   * - decouple_cap
     - 784.26
     - 25.55
   * - cap_small
     - 711.08
     - 35.61
   * - cap_large
     - 17724.30
     - 1081.79


7.3 Extracted values against the model
--------------------------------------

The passive cells are compared with the kit's model on their extracted netlists. benches/passives.sp
drives each measured device in its own copy of its array at tt, with a test current for a resistor,
and for a capacitor an AC source of 10 MHz on the top plate with the bottom plate held at ground
through a sense source. pangem/passives.py compares each figure with the model's equation in
pangem/design.py for the drawn width and length, within 5%, and the chain of degen_array with
30 times a side, within 1%. ``make test`` runs the comparison and fails on a miss, and
``make passives`` writes the table to runs/passives.md. decouple_cap is measured at its top plate
alone, because its bottom plate is the bulk net.

The figures of the run passives at commit 28282b4 (runs/passives.md) are listed below. Resistances
are in ohm and capacitances in pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell
     - Extracted
     - Model
     - Deviation
     - Limit
     - Result
   * - load_ohm
     - load_pair
     - 581.42
     - 577.84
     - +0.62%
     - 5%
     - met
   * - side_a_ohm
     - degen_array
     - 10.488
     - 10.171
     - +3.12%
     - 5%
     - met
   * - side_b_ohm
     - degen_array
     - 10.483
     - 10.171
     - +3.07%
     - 5%
     - met
   * - chain_ohm
     - degen_array
     - 314.59
     - 305.13
     - +3.10%
     - 5%
     - met
   * - bias_ohm
     - bias_pair
     - 8967.5
     - 8935.4
     - +0.36%
     - 5%
     - met
   * - sense_ohm
     - sense_pair
     - 20907
     - 20893
     - +0.07%
     - 5%
     - met
   * - small_ohm
     - res_small
     - 1499.5
     - 1478.3
     - +1.43%
     - 5%
     - met
   * - large_chain_ohm
     - res_large
     - 5149.9
     - 5136.1
     - +0.27%
     - 5%
     - met
   * - large_parallel_ohm
     - res_large
     - 324.5
     - 321.01
     - +1.09%
     - 5%
     - met
   * - couple_pf
     - couple_pair
     - 7.4461
     - 7.2541
     - +2.65%
     - 5%
     - met
   * - decouple_pf
     - decouple_cap
     - 0.83759
     - 0.81205
     - +3.15%
     - 5%
     - met
   * - small_pf
     - cap_small
     - 0.1088
     - 0.10609
     - +2.55%
     - 5%
     - met
   * - large_pf
     - cap_large
     - 13.231
     - 12.896
     - +2.60%
     - 5%
     - met
   * - chain_over_side
     - degen_array
     - 314.59
     - 314.64
     - -0.02%
     - 1%
     - met

For chain_over_side the value compared is 30 times side_a_ohm rather than the model. Every
extracted value reads above the model. The sides of degen_array read about 0.3 ohm (3%) over it,
which is the wiring from the pins to the heads, and the chain carries the same share, so it stays
at 30 times a side. The capacitor arrays read about 2.6% over the model, and decouple_cap 3.15%.
Magic adds this as wiring capacitance between the plates, mostly at the edge of the top plate,
beside the dw growth that the model already counts.


7.4 pnp cells
-------------

The three pnp cells place a pnp array of Section 6 inside the p-tap collector ring labelled vss,
with the base ring labelled b. Their schematic holds one pnp_05v5 symbol of the cell's model for
each device and one for the dummies, whose emitter is on the base, because signoff's lvs counts the
shorted dummies of the layout as devices. The cells are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Emitter (um)
     - Core rows
     - Devices
     - Matched
   * - pnp_unit
     - 0.68
     - ``A``, no dummies
     - A on e
     - none
   * - pnp_octet
     - 0.68
     - ``BBB``, ``BAB``, ``BBB``, one ring of dummies
     - A on ea, B on eb
     - A and B
   * - pnp_octet_large
     - 3.40
     - ``BBB``, ``BAB``, ``BBB``, one ring of dummies
     - A on ea, B on eb
     - A and B

The area, the extracted wiring capacitance and the devices that Magic extracts are listed below, from
``signoff run signoff/mixer.toml --only lvs,pex`` on the code of commit 46f46f2, in which the three
cells passed drc, lvs, pex and lef. Every unit is one device, and every device shares the one base
node of the well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Extracted devices
   * - pnp_unit
     - 57.53
     - 4.27
     - 1 sky130_fd_pr__pnp_05v5_W0p68L0p68
   * - pnp_octet
     - 363.99
     - 38.43
     - 25 sky130_fd_pr__pnp_05v5_W0p68L0p68: 1 on ea, 8 on eb, 16 on b
   * - pnp_octet_large
     - 1073.02
     - 68.99
     - 25 sky130_fd_pr__pnp_05v5_W3p40L3p40: 1 on ea, 8 on eb, 16 on b

benches/pnp.sp runs each one to eight array on its extracted netlist at tt with base and collector
at ground. Equal emitter currents of 0.3 uA give the delta-VBE, which ``pangem/bipolar.py`` compares
with n (kT/q) ln 8 at 27 C, with n the kit's emission coefficient at that temperature (1.028 for the
small unit and 1.0009 for the large one at their 30 C), within 3%. An equal emitter-base voltage of
0.6 V gives the ratio of the two groups' saturation currents, compared with the ratio of the emitter
areas counted from the extracted devices, within 0.1%. ``make test`` runs the comparison and fails
on a miss, and ``make pnp`` writes the table. The figures of the run pnp (runs/pnp.md, commit 46f46f2)
are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell
     - Simulated
     - Hand
     - Deviation
   * - delta-VBE (mV)
     - pnp_octet
     - 56.128
     - 55.290
     - +1.52%
   * - saturation currents, eight over one
     - pnp_octet
     - 8.0000
     - 8
     - +0.000%
   * - delta-VBE (mV)
     - pnp_octet_large
     - 54.480
     - 53.832
     - +1.20%
   * - saturation currents, eight over one
     - pnp_octet_large
     - 7.9998
     - 8
     - -0.003%

The delta-VBE of the small unit grows with the current, because its knee current is 33 uA and its
emitter resistance 219 ohm in the kit's model. Runs of the same bench outside the record read
55.98 mV at 0.1 uA, 56.83 mV at 1 uA and 58.87 mV at 3 uA (+1.2%, +2.8% and +6.5%), against 54.61,
54.43 and 54.51 mV for the large unit, so the comparison is made at 0.3 uA.


8. Layout checker
=================

The layout checker (``python -m pangem.checker``) holds each cell to four invariants taken from its
parameter file, three on its GDS and one on the netlist that signoff extracts from it. It extracts the connectivity of the layout itself, from diffusion, tap,
poly, contacts, li1, met1, met2 and their labels, and finds each gate as poly over diffusion with
its gate net, the nets of the diffusion on both sides, its diffusion row and its area. An nfet
cell declares its one device on (d, g, s) as RF with the bulk net b, and asks for dummies where
its dummies parameter is above 0. An array cell gives matched and rf in its parameter file
(Section 3) and always asks for dummies.

In a resistor or capacitor cell the checker reads poly, the polyres marker, tap, the contacts and
every metal from li1 to met4 with capm, and their labels. The poly outside the marker is taken as
the heads, so that each body parts its unit into two nets. A via3 on capm joins the top plate to
met4, and one off it joins met3 to met4. A resistor unit is a body (poly under polyres) with the
nets of the heads at its two ends, its row and its area. A capacitor unit is a top plate with its
own net, the net of the met3 under its centre and its area. The units of a device are found by
their terminal nets, which are the two nets of a device of parallel units, the two nodes of each
link of a chain, and the (top plate, bottom plate) pair of a capacitor. A resistor or capacitor
cell declares no RF device and no device under gate_resistance. A resistor cell asks for dummies
where its dummies parameter is above 0 or it declares a matched group, and a capacitor cell never
does.

In a pnp cell the checker reads each emitter as p diffusion under psdm inside the n-well, with a
pnpid box of its own, and follows its contacts and metal to the label of its net. An emitter on the
base net is a dummy. The units of a device are found by their emitter net, and the centroid is taken
over the emitter areas. The dummy invariant asks for a full grid, every position of the outermost
rows and columns holding an emitter on the base net, so that a missing unit or one on a core net at
any edge or corner fails. Only the outermost ring is held where dummies is 2. A pnp cell asks for
dummies where its dummies parameter is above 0 or it declares a matched group, and declares no RF
device and no device under gate_resistance.

The invariants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Invariant
     - Holds when
   * - centroid
     - For each matched group, the centroid of gate area is found for each declared member from
       the gates of its devices, dummies excluded. In a resistor array the centroid is taken over
       the body area of the member's units, and in a capacitor array over their top-plate area.
       The spread of a group is the largest distance between two of its member centroids. The
       worst spread over the groups must be at most the locked tolerance of 5 nm (centroid
       tolerance_um in spec/invariants.toml). A cell with no group passes.
   * - dummies
     - The outermost gate at both ends of every diffusion row is a dummy, a dummy being a gate
       whose gate and both diffusion sides are one net. In a resistor array the outermost unit at
       both ends of every resistor row is a dummy, a dummy being a body with both heads on the
       bulk net. It is checked where the cell asks for dummies. A capacitor array takes no
       dummies and passes with ``capacitor arrays take no dummies``.
   * - guard_ring
     - Every gate of a declared RF device lies in the hole of a closed ring of tap under p
       implant whose net is the bulk net. A cell with no RF device passes, which includes every
       resistor and capacitor cell.
   * - gate_resistance
     - For each device declared under gate_resistance, the resistance from its gate pin to all
       of its gate terminals tied together, found by nodal analysis of the R network in
       build/extracted/CELL.spice, is at most the locked 20 ohm (gate_resistance max_ohm in
       spec/invariants.toml). The gate terminals are the fingers whose gate is on the device's
       gate net and whose diffusion is on its drain and source, so shorted dummies are left out.
       A cell that declares no device passes without a netlist, which includes every resistor and
       capacitor cell.

An invariant that cannot be evaluated fails and gives its reason. This covers a missing,
unreadable or truncated layout, a layout without the named cell or without any gate, a gate that
is not a rectangle or has no diffusion on two opposite sides, two devices on the same nets, and a
member or RF device with no gate in the layout. In a resistor or capacitor cell it covers a
layout without any body or top plate, a body or top plate that is not a rectangle, a body without
a poly head at two opposite ends, a top plate without a via3 on it or without met3 under its
centre, and a link of a chain or a device of a member with no unit in the layout. For
gate_resistance it also covers a missing or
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
run reports the worst. gm_pair declares A and B under gate_resistance. degen_array declares the
groups A and B, and A+B and C, and res_small, res_large, couple_pair, cap_small and cap_large the
group A and B. The results of the run primitives_signoff (runs/primitives_signoff.md, commit
60d5942) are given below, as the checker printed them, 80 of 80 invariants holding.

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
   * - load_pair
     - ``no matched group declared``
     - ``1 of 1 resistor rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - degen_array
     - ``worst A+B | C 0.0 nm (limit 5.0 nm)``
     - ``3 of 3 resistor rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - bias_pair
     - ``no matched group declared``
     - ``1 of 1 resistor rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - sense_pair
     - ``no matched group declared``
     - ``1 of 1 resistor rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - res_small
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``1 of 1 resistor rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - res_large
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``2 of 2 resistor rows closed by dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - couple_pair
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``capacitor arrays take no dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - decouple_cap
     - ``no matched group declared``
     - ``capacitor arrays take no dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - cap_small
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``capacitor arrays take no dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - cap_large
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``capacitor arrays take no dummies``
     - ``no RF device declared``
     - ``no device declared``
   * - pnp_unit
     - ``no matched group declared``
     - ``no dummy asked for by the parameter file``
     - ``no RF device declared``
     - ``no device declared``
   * - pnp_octet
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``16 dummies ring the 9 units``
     - ``no RF device declared``
     - ``no device declared``
   * - pnp_octet_large
     - ``worst A | B 0.0 nm (limit 5.0 nm)``
     - ``16 dummies ring the 9 units``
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
