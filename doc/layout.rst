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
     - x 24.7 to 58.9, y 6.5 to 25.9
   * - input pair
     - 6 units of w=24u l=4u ng=2 at 10 um pitch
     - x 61.1 to 121.3, y 6.0 to 20.8
   * - buses
     - Metal3 ``vcc``, ``la``, ``lb``, ``VDD`` at y 1.8, 3.0, 4.2, 5.4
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
     - ``D a b a b a b a b D`` from the bottom
     - A on the fourth row, B on the fifth
   * - cascodes
     - side by side, sources up, drains and gates down
     - none needed

Each side of each npn pair holds ten units in each of its two rows, placed
symmetrically about the array's middle column line, and the row pitches are
symmetric (6.66, 7.56 and 6.66 um), so the four npn groups share one
centroid. The alternating loads leave the A and B centroids
one pitch (2 um) apart along the stack.

Dummies are tied to ``VSS`` and listed in ``cells/steer_core.spice``
(``xqdummy1`` to ``xqdummy8``, ``xrdummy1``, ``xrdummy2``, ``xmdummy1``,
``xmdummy2``). LVS drops them on both sides as shorted dummies.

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
   * - drc (kit KLayout decks)
     - 0 violations
   * - lvs
     - match, 108 devices and 13 ports
   * - pex
     - 379.0 fF of wiring capacitance
   * - core_gain_error (max 0.5 dB)
     - tt 0.0769, slow 0.1062, fast 0.0807 dB
   * - LU.b, ``tools/rules.py``
     - worst N+ point 13.200 um from a tie (limit 20 um) at (67.279, 13.800)
   * - wide-line spacing, ``tools/rules.py``
     - worst margin +0.310 um, 0.530 um beside a Metal1 line wider than 0.3 um
       (limit 0.22 um) at (15.580, 7.475)

These figures come from ``signoff run signoff/steer_core.toml`` (SIGNOFF
PASS, planted layout fault caught by lvs) and ``make rules`` at commit
e09982d. The gain figures are on the extracted core with every other
block on its schematic, and equal the schematic's at tt (0.0769 dB) because
the bench is a set of operating points. ``signoff sim
signoff/binary_steer.toml gain --corner tt`` gives the same 0.0769 dB, since
that configuration runs on the extracted core too. A whole ``signoff run
signoff/binary_steer.toml`` on the same layout (commit 62642b3) met every
built row except ``ready_order_codes`` at fast and code 0 (-1.955 us). The
schematic of commit 04b0dbf, before the layout, misses that point by the same
amount (-1.954 us).
The repairs of the first-cut review that followed (the hold, the replica
compare at full current and the OTA boost) mend that point: in the
clean-clone CI run at commit 1c7795f ready_order_codes was at least 0.43 us
at every corner, and steer_core ended in SIGNOFF PASS with core_gain_error
of 0.073 to 0.104 dB over the corners.

The extracted netlist gives each rhigh body a node of its own, which carries
about 4.7 fF to the substrate and is not joined to either end (``Rfloat`` in
``build/extracted/steer_core.spice``). That capacitance is missing from the
load nets in simulation, and the nodes have no DC path, which left one
mismatch sample's operating point to fail; the bench fixture now ties every
node to ground through 1 TOhm (design notes).

The kit's own LU.b in the main deck only asks that each N+ area touch the
20 um reach of a tie. ``tools/rules.py`` measures the farthest point of every
N+ area from a contacted p+ tie outside NWell. The wide-line rule is measured
on Metal1 to Metal5 and TopMetal2, with spaces up to 2 um above each limit
reported. The block draws nothing on Metal5 or TopMetal2.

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
