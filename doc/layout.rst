steer_core layout
=================

The divider core is drawn by ``layout/steer_core.py``, a klayout.db script
that ``make layout`` runs with ``$PYTHON_EXE`` to write
``build/layout/steer_core.gds`` (top cell ``steer_core``). The npn13G2 units
are the kit's fixed cell from ``sg13g2_pr.gds``. The cascodes, the input pair
and the loads are the kit's KLayout PCells (``nmosHV`` and ``rhigh``). Every
strap, tie and via is drawn by the script on fixed tracks. The block measures
150.8 by 59.4 um (8954.5 um2, the ``steer_core.area_um2`` figure of sign-off).

.. image:: plots/steer_core.png

The picture is written by ``make layout-plot`` (``tools/layout_plot.py``).

Floorplan
---------

The npn array fills the upper part of the block. The lower strip holds, from
left to right, the four collector cascodes, the rhigh loads and the OTA input
pair, with the supply and signal buses along its bottom edge.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Place (um)
   * - npn array
     - 4 rows of 22 units at 6.7 um pitch, a dummy at each row end
     - x 1.6 to 149.0, y 28.7 to 57.2, row centres at y 32.5, 39.16, 46.72, 53.38
   * - cascodes
     - ``xca_ref``, ``xca_tap``, ``xcb_ref``, ``xcb_tap`` side by side
     - x 1.4 to 24.5, y 6.1 to 19.4
   * - loads
     - 10 rhigh segments of 1 by 26.5 um, laid across at 2 um pitch
     - x 24.7 to 63.5, y 6.5 to 25.9
   * - input pair
     - 6 units of w=24u l=4u ng=2 at 10 um pitch
     - x 65.7 to 125.9, y 6.0 to 20.8
   * - buses
     - Metal3 ``vcc``, ``la``, ``lb``, ``VDD`` at y 1.8, 3.0, 4.0, 5.4
     - each only as long as the drops onto it
   * - ties
     - p+ ring around the block and a bar at y 27.0 to 27.6
     - ring 150.6 by 59.2

Rows 0 and 2 (counted from 0 at the bottom) are mirrored, so each routing
channel between rows is shared by two rows that use the same nets. The
channels carry Metal3 tracks. Each unit reaches its track by a Metal1 stub
from its collector or base pad, and its emitter joins a Metal3 bus that runs
through the row's centre.

.. list-table::
   :header-rows: 1

   * - Channel
     - Rows
     - Tracks
   * - below row 0
     - 0 (collectors)
     - ``collect_a_ref``, ``collect_a_tap``
   * - rows 0 and 1
     - 0 and 1 (bases)
     - ``ref``, ``tap``
   * - rows 1 and 2
     - 1 and 2 (collectors)
     - ``collect_b_ref``, ``collect_b_tap``
   * - rows 2 and 3
     - 2 and 3 (bases)
     - ``ref``, ``tap``
   * - above row 3
     - 3 (collectors)
     - ``collect_a_ref``, ``collect_a_tap``

Metal4 trunks over the dummy columns join the tracks and buses of each net.
The left trunks carry the four collector nets down to Metal3 jogs above the
cascodes. The right trunks carry ``ref``, ``tap``, ``taila`` and ``tailb``.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Group
     - Placement
     - Centroid
   * - pair A, 20 ``ref`` and 20 ``tap`` units
     - rows 0 and 3, ``aAAa`` repeated in row 0 and ``AaaA`` in row 3
     - centre of the array
   * - pair B, 20 ``ref`` and 20 ``tap`` units
     - rows 1 and 2, ``bBBb`` repeated in row 1 and ``BbbB`` in row 2
     - centre of the array
   * - input pair, two units a side
     - ``D P M M P D`` (P gate ``lb``, M gate ``la``), one orientation
     - centre of the pair
   * - loads, four segments a side
     - ``D a b b a a b b a D`` from the bottom
     - row 4.5 of the stack for both chains
   * - cascodes
     - side by side, sources up, drains and gates down
     - none needed

Each side of each npn pair holds ten units in each of its two rows, placed
symmetrically about the array's middle column line, and the row pitches are
symmetric (6.66, 7.56 and 6.66 um), so the four npn groups share one
centroid.

Dummies are tied to ``VSS`` and listed in ``cells/steer_core.spice``
(``xqdummy1`` to ``xqdummy8``, ``xrdummy1``, ``xrdummy2``, ``xmdummy1``,
``xmdummy2``). LVS drops them on both sides as shorted dummies.

Loads
~~~~~

Each load is a chain of four rhigh segments from ``VDD`` to its output, and
every link of one chain has its twin in the other. Segments are numbered from
``VDD`` along their chain (``a1`` to ``a4`` end on ``la``, ``b1`` to ``b4`` on
``lb``). A join takes a first-metal stub from each segment end out to its
column, a Via1 on each side and a second-metal run between them. Columns are
counted from the pads outwards at 1 um pitch, starting 1.2 um from the pad
centres.

.. list-table::
   :header-rows: 1

   * - Row (from the bottom)
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Segment
     - dummy
     - ``a4``
     - ``b4``
     - ``b1``
     - ``a2``
     - ``a3``
     - ``b3``
     - ``b2``
     - ``a1``
     - dummy

.. list-table::
   :header-rows: 1

   * - Link
     - ``la`` chain
     - ``lb`` chain
     - Side and span
     - First metal
   * - entry from ``VDD``
     - ``a1``, row 8
     - ``b1``, row 3
     - left, 5 um up or down the spine from its middle
     - 4.2 um
   * - first join
     - ``a1`` to ``a2``, column 4
     - ``b1`` to ``b2``, column 3
     - right, four rows
     - 8.4 and 6.4 um
   * - second join
     - ``a2`` to ``a3``, column 1
     - ``b2`` to ``b3``, column 1
     - left, one row
     - 2.4 um each
   * - third join
     - ``a3`` to ``a4``, column 1
     - ``b3`` to ``b4``, column 2
     - right, four rows
     - 2.4 and 4.4 um
   * - exit
     - ``a4`` row 1, column 3, to ``la`` at y 3.0
     - ``b4`` row 2, column 2, to ``lb`` at y 4.0
     - left, 9.4 um of first and second metal each
     - 3.2 and 2.2 um

The right-hand joins of both chains span four rows, and their columns pair up
(4 and 1 against 3 and 2), so each chain carries 10.8 um of first metal in
them. ``VDD`` reaches both first segments through a second-metal spine in
column 4 from row 3 to row 8, fed at its middle by a riser in column 5. The
``lb`` bus lies 1 um above ``la``, so the exit that starts one row higher and
one column nearer the pads has the same length. Each chain passes 10 via cuts
in series: a Via1 and a Via2 at each end and two Via1 at each of its three
joins. The dummy rows are tied at both ends to first-metal columns 6 (left)
and 5 (right), which run up to the tie bar.

Matching measurement
~~~~~~~~~~~~~~~~~~~~

LVS compares device counts and sizes only, and the extracted netlist carries
wiring capacitance and no wire or via resistance, so neither sees a misplaced
unit or an extra via in one half of a pair. ``tools/matching.py`` measures
both on the built GDS. It is the command of the ``matching`` bench of
``signoff/binary_steer.toml`` (``make matching``, which builds the layout
first).

The script merges each conducting layer (poly, Metal1 to TopMetal2), joins
the pieces through every cut (Cont, Via1 to TopVia2) and names each net by the
labels on it. Every instance of the kit cells ``npn13G2``, ``nmosHV`` and
``rhigh`` in the top cell is a device, placed at the centre of its own first
metal. An npn unit's terminals are found by the kit's ``C``, ``B`` and ``E``
texts, a MOS unit's by its first-metal strips and gate, a resistor's by its
two pads. The halves are then taken from the nets:

.. list-table::
   :header-rows: 1

   * - Group
     - Halves
     - How a device is assigned
   * - ``pair_a``, ``pair_b``
     - ``ref``, ``tap``
     - the nets that the unit's base and emitter reach (``taila`` or ``tailb``)
   * - ``pairs``
     - ``a``, ``b``
     - every unit of each pair
   * - ``loads``
     - ``la``, ``lb``
     - the segments in series from the output net to the next labelled net
   * - ``input``
     - ``la``, ``lb``
     - the net that the unit's gate reaches

For every group the script prints the centroid of each half, the x and y
distance between them, and the via cuts in series with each half. The latter
is the fewest cuts from each terminal of the half to its net's label, or, on
a net with no label, to the nearest terminal of a device outside the group. A
join between two devices of the same half counts once. The figures
``centroid_um`` (largest distance between the centroids of any group) and
``via_difference`` (largest difference in series cuts) are held by the rows
``matching_centroid`` (at most 0.1 um) and ``matching_vias`` (0). The
measurement stops with exit status 2 on a missing file, cell or layer
(Metal1, Via1, Metal2), a label off metal, a group with a missing half or a
load chain it cannot trace. It also stops when a half holds a different
number of devices than in the extracted netlist that sign-off gives it
(``$SIGNOFF_NETLIST``, a MOS finger counting as one device).

.. list-table::
   :header-rows: 1

   * - Group
     - Devices a half
     - Centroid of both halves (um)
     - Series cuts a half
   * - ``pair_a``
     - 20
     - (75.300, 42.940)
     - 240
   * - ``pair_b``
     - 20
     - (75.300, 42.940)
     - 240
   * - ``pairs``
     - 40
     - (75.300, 42.940)
     - 480
   * - ``loads``
     - 4
     - (44.570, 16.200)
     - 10
   * - ``input``
     - 2
     - (95.830, 14.000)
     - 12

These figures are from ``signoff sim signoff/binary_steer.toml matching`` at
commit e260063. Every npn unit passes 12 cuts (6 from its collector to its
cascode, 3 from its base and 3 from its emitter to the Metal4 labels). The
planted fault ``layout_centroid`` trades a ``ref`` unit of pair A at the left
end of row 0 with a ``tap`` unit near its right end. LVS still matches, and
the bench gives ``centroid_um`` = 12.06 on it. The cases in
``tests/cases/matching/`` are written by ``make_matching_cases.py`` beside
them.

Substrate ties and ports
------------------------

The tie is p+ active 0.6 um wide with one row of contacts at 0.36 um pitch
and Metal1 over it. It runs round the block and across it between the array
and the lower strip, so the npn array and the strip each sit in a closed
ring. The npn13G2 cells keep their own p+ rings, which carry no contact and
are not counted as ties by ``tools/rules.py``.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Label at (um)
   * - ``VSS``
     - Metal1, tie ring
     - (0.3, 0.3)
   * - ``VDD``, ``vcc``, ``la``, ``lb``
     - Metal3 buses
     - left end of each bus
   * - ``ref``, ``tap``, ``taila``, ``tailb``
     - Metal4 trunks
     - x 143.4 to 147.9, y 39.16
   * - ``sp``, ``sn``, ``dp``, ``dn``
     - Metal2 tracks above the input pair
     - y 21, 22, 23, 24

Schematic changes
-----------------

The estimated wire loads (``cparasitic`` on ``la``, ``lb``, ``taila`` and
``tailb``) are removed from ``cells/steer_core.spice``, since every row now
runs on the extracted netlist. The input pair, drawn before as one
w=48u l=4u ng=4 device a side, is two parallel w=24u l=4u ng=2 units a side
(same total W and L). The load and input pair dummies were added.

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - drc (kit KLayout decks)
     - no violation
     - ``signoff run signoff/steer_core.toml --only drc,lvs,pex``, commit e260063
   * - lvs
     - 108 devices and 13 ports match
     - the same
   * - pex
     - 384.7 fF of wiring capacitance, no resistors
     - the same
   * - gain_error (max 0.5 dB), the deck of ``core_gain_error``
     - 0.0744 dB at tt (code 4, output 0)
     - ``signoff sim signoff/binary_steer.toml gain --corner tt``, commit 7182310
   * - matching_centroid (max 0.1 um)
     - 0.000 um
     - ``signoff sim signoff/binary_steer.toml matching``, commit e260063
   * - matching_vias (max 0 cuts)
     - 0 cuts
     - the same
   * - LU.b, ``tools/rules.py``
     - worst N+ point 13.200 um from a tie (limit 20 um) at (69.579, 13.800)
     - ``make rules``, commit e260063
   * - wide-line spacing, ``tools/rules.py``
     - worst margin +0.160 um, 0.400 um beside a Metal3 bus wider than
       0.39 um (limit 0.24 um) at (61.645, 3.500)
     - the same

The GDS is the same at both commits. The gain bench runs on the extracted
core with every other block on its schematic. The slow and fast corners of
the gain rows were not run on this layout.

Extraction gives wiring capacitance only (signoff's default ``parasitics``
of ``"c"``), so no bench sees the resistance of a wire or via. The
extracted netlist also gives each rhigh body a node of its own, carrying 3.9
to 4.6 fF to ``VSS`` and joined to neither end (``Rfloat`` in the extracted
netlist). The kit's rhigh model carries the body's own area and perimeter
capacitance to its ``bn`` terminal, so the load nets are loaded by it in
simulation, and the floating copy adds nothing. Because those nodes have no
DC path, the bench fixture ties every node to ground through 1 TOhm (the
design notes, Operating points of the extracted core).

The kit's own LU.b in the main deck only asks that each N+ area touch the
20 um reach of a tie. ``tools/rules.py`` measures the farthest point of every
N+ area outside NWell and the nSD block from a contacted p+ tie outside
NWell. The wide-line rule is measured on Metal1 to Metal5 and TopMetal2, with
spaces up to 2 um above each limit reported. The block draws nothing on
Metal5 or TopMetal2. The rule tests hold a case at, and one 10 nm over, each
width and run threshold of every rule on every metal that the specification
names, with a space 10 nm under the rule's.

Design failures
---------------

``vcc`` shorted to ``VSS``
   First extraction. The load block stood at a fixed x, and the Metal1 column
   that ties the left ends of its dummies to the tie bar crossed the gate bar
   of ``xcb_tap`` once ``xcb_ref`` had grown to four fingers. Fix: each block
   of the lower strip is placed after the right edge of the one before it.

Metal1 notch at the cascode sources (M1.b)
   First DRC. The 0.42 um via pad on a 0.40 um source bar left a 10 nm notch
   beside the first source strip of each cascode. Fix: the source and drain
   bars are 0.42 um tall, the size of the pad.

READY before the outputs at code 0
   ``signoff sim signoff/binary_steer.toml wake --corner tt --at code=0`` on
   the extracted core. With the input pair as four single-finger units a
   side, READY rose 0.27 us before every output was within 5% (the
   ``ready_order_codes`` row). The schematic with the same units gave
   +0.11 us, and one ng=4 device a side gave +1.06 us. The single-finger
   units carry a full drain diffusion each, 16.3 um2 on ``dp`` and on ``dn``
   against 9.1 um2 for two-finger units with a shared drain. Fix: two ng=2
   units a side, which gave +1.10 us on the extracted core.

Wide-line pairs missed by the rule script
   ``tools/rules.py`` on the core. The first version checked the space from
   each metal layer to its own wide part with shielding on. The wide line's
   own coincident edge then shielded its neighbours, and the script reported
   1.470 um where the cascode gate bars stand 0.530 um from the drain bars.
   Fix: shielding is off, so the nearest neighbour of each wide line is
   measured. The cases in ``tests/cases/rules/`` cover it.
