Operating point at the top of band 3
====================================

The wider band steps raise the stage bias at band 3. At ff, 1.71 V, 125 C the
stage bias diode carries 168 uA at code 16 and 220 uA at code 31. With the
first reset devices (a 0.42 um NMOS and a 1.68 um PMOS on stage 0) the
operating point with rst held high converged at code 8 (137 uA) but failed
at code 16, after gmin stepping and source stepping, in an operating-point
sweep of the ring, bias, DAC and filter (schematic). The same sweep with rst
low converged at both codes, so the reset devices losing against the starved
inverters were the cause.

The rail clamps of the reset, which pull the starved rails of stage 0 while
rst is high, fix it. With them the operating point converges at codes 16 and
31 of band 3 at the same point, and the ring bench runs band 3 at every
corner.
