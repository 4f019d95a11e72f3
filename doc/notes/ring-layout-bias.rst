Ring bias layout and the missing RPM layer
==========================================

The first LVS run of ring_bias (``signoff run build/work/bias/bias.toml --only
drc,lvs``) extracted both resistors as res_generic_po against res_high_po in
the schematic. The GDS had no RPM layer (86/20) in either resistor cell. The
driver had run Magic's DRC check on ring_bias before ``gds write`` in the same
session. In a separate test session a second ``gds write`` also dropped RPM
from a resistor cell that the first write had carried correctly.

The driver now writes the GDS once, straight after ``draw_ring_bias`` and
before any DRC command, and Magic's full rules are left to the sign-off run.
Both resistors then extract as res_high_po_0p69 at l = 18.3 and l = 5, and the
same run gives 24 devices and 8 ports matched with no DRC violation in either
deck. A script that places ring_bias must also write its GDS before any Magic
DRC check and only once per session.

Box units
---------

Under Magic's default snap, ``box values`` reads back in internal units
(0.005 um) but sets the box in lambda (0.01 um), so the first drawing came out
at twice its intended size (190.3 um by 65.2 um). The procedure now switches
units and snap to internal while it draws and restores both before it saves
the cell.
