.. ==================================================================
.. primitives.rst  Datasheet of the layout primitives
.. ==================================================================

==========
Primitives
==========

The primitives are functions of the pangem package that draw into a klayout.db layout from a
parameter set. Every rule value they use is held in ``pangem/tech.py`` beside the name of the rule
in the kit's Magic technology file or KLayout deck. No kit PCell, Magic generator or kit macro is
called or copied.


1. nfet_01v8 unit
=================

The unit is a row of gate fingers on one diffusion, with shared source and drain strips between
the fingers. Every strip is contacted over its whole width and carries a met1 stripe, which runs
to the source bus below the row or to the drain bus above it. The fingers are joined by a poly bar
contacted in li1 on the drain side, and on the source side too where both ends are asked for. The
li1 strap ends in a met1 gate pad beside the row.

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
     - at least 1
   * - multiplier
     - rows, connected in parallel
     - at least 1, default 1
   * - dummies
     - dummy gates at each end of a row
     - at least 0, default 0
   * - gate_contacts
     - ``one`` (drain side) or ``both`` ends of the fingers
     - default ``both``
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


3. Signed-off cells
===================

Each cell below places the unit inside the guard ring, with the ring labelled ``b`` as the bulk
terminal. Its schematic is the kit's nfet_01v8 symbol, and its sizes come from the cell's
parameter file. The drawn gate area of each cell equals fingers x width x length x multiplier
(test_nfet.py).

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

The results below are from the run primitives_signoff (runs/primitives_signoff.md). Every cell
passed drc, lvs, pex and lef.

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
