Band grid of the changed ring
=============================

Acquisition keeps the band whose mid code (16) lies nearest 250 MHz in ratio,
so the kept band's mid code can lie as low as 250 MHz divided by the square
root of the band step. Code 31 of that band then reaches 280.5 MHz, 2 % above
tune_high, only while f(31)/f(16) is at least 1.122 times the square root of
the band step, which is 1.30 for a step of 1.35. The tuning curve is
compressive above code 16, because the stage inverters, not the starved
current, limit the top of a band, and f(31)/f(16) is only 1.12 to 1.24. The
ring budget's rule (f(31)/f(0) at least 1.22 times the largest band step)
covers the same failure, and neither ring meets it, so the band legs are set
so that no corner or crossing lies close to the choice between two bands.

The third attempt on the phase steps (see the note on the phase steps of the
extracted ring under mismatch) raised the mid codes. On its extraction the
ring bench measured the following at two points, with the band legs of the
present ring and after each change:

=================================  =================  ===========  ===========  ===========
Band legs (extracted, ring bench)  Point              Mids, MHz    Kept band,   f(31), MHz
                                                                   code
=================================  =================  ===========  ===========  ===========
legs of the ring before            tt, -40 C, 1.71 V  b2 219.3,    2, 24        271.6
                                                      b3 296.5
xmleg1 7.07 um, xmleg2 9.67 um     tt, -40 C, 1.71 V  b2 206.6,    3, 7         345.2
                                                      b3 296.5
as above                           tt, 125 C, 1.71 V  b0 228.9,    0, 22        277.1
                                                      b1 274.9
as above, xmleg0 3.02 um,          tt, 125 C, 1.71 V  b0 228.9,    1, 12        313.3
xmleg2 10.23 um                                       b1 267.6
=================================  =================  ===========  ===========  ===========

With the legs of the ring before the product of the mid codes of bands 2 and 3 exceeded
250 MHz squared at tt, -40 C, 1.71 V, so band 2 was kept and tune_high failed.
The ring before kept band 3 there by a margin of only 2.3 % in that product
(212.3 and 287.7 MHz in a hand-run deck of its extraction). Band 2 is now
lowered by a narrower xmleg1, and band 1 by a narrower xmleg0, with xmleg2
wider by the same amount, so that band 3 keeps its current and its reach at
ss, -40 C, 1.71 V.

Two other changes were run in hand-run decks on the extracted netlist of the
attempt at tt, -40 C, 1.71 V, band 2, and neither raises f(31)/f(16) enough:

=============================================  ==========  ==========  ===========
Change                                         f(16), MHz  f(31), MHz  f(31)/f(16)
=============================================  ==========  ==========  ===========
none                                           219.2       271.6       1.24
stage inverters 1.25 times wider again         220.0       275.4       1.25
xrref 19.6 um (18.3 um), vref at about code    208.7       264.0       1.27
18 rather than 15.5
keepers 0.6 times as wide                      239.8       294.1       1.23
=============================================  ==========  ==========  ===========
