Device origin in the ring layout
================================

With the gate contact at one end only (topc 0 or botc 0), the kit's MOS
generator puts the diffusion off the cell origin by a distance that depends on
w, so devices placed by their origin did not line up with the buses drawn at
fixed heights.
Magic's full rules then reported 38 met1.2 spacings in ring_stage, where via
landings on the source stripes came within 0.115 um of the gate contacts.

The layout script now places each device, reads the met1 stripes that the
generator drew, and moves the device so that the edge of its diffusion lies
exactly on the row's edge. The same cell then had no Magic DRC error.

A second trap was Magic's load, which reads an existing cell from
build/layout and paints over it. Changed coordinates then left the old shapes
in place and gave spacing errors that no line of the script drew. The script
now deletes its own cells from build/layout before it draws.
