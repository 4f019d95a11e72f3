Reset pull-up too weak at the fastest band
==========================================

With rst asserted, stage 0 has outa pulled to vss by a 0.42 um NMOS and outb
pulled to vdd by a PMOS. With a 0.84 um PMOS, band 3 at code 31 (typical
corner) held outb at only 0.92 V against the starved NMOS rail, so the forced
state was barely differential (outa at 0.31 V). The ring still started, but
with no margin for the fast corner. The reset PMOS and its dummies on every
node are now 1.68 um wide, which gives outb 1.43 V and outa 0.40 V in the same
case and lowers the ring frequency by about 3 %.
