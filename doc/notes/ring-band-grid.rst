Band grid of the changed ring
=============================

Acquisition keeps the band whose mid code (16) lies nearest 250 MHz in ratio,
so the kept band's mid code can lie as low as 250 MHz divided by the square
root of the band step. Code 31 of that band then reaches 280.5 MHz, 2 % above
tune_high, only while f(31)/f(16) is at least 1.122 times the square root of
the band step, which is 1.30 for a step of 1.35. The tuning curve is
compressive above code 16, because the stage inverters, not the starved
current, limit the top of a band.

The changed ring of the third attempt on the phase steps (see the note on the
phase steps of the extracted ring under mismatch) raised the mid codes by about
4 % at tt. At tt, -40 C, 1.71 V the ring bench on its extraction then measured
219.3 MHz at band 2 and 296.5 MHz at band 3 (a step of 1.35), the product of
the two exceeded 250 MHz squared, and band 2 was kept. Its code 31 ran at
271.6 MHz, f(31)/f(16) being 1.24, so tune_high failed. The present ring kept
band 3 at that point (code 7, f(0) 212.2 MHz), with the same band steps.

Two changes to the attempt were run in hand-run decks on its extracted netlist
at tt, -40 C, 1.71 V, band 2:

=============================================  ==========  ==========  ===========
Change                                         f(16), MHz  f(31), MHz  f(31)/f(16)
=============================================  ==========  ==========  ===========
stage inverters 1.25 times wider again         220.0       275.4       1.25
xrref 19.6 um (18.3 um), vref at about code    208.7       264.0       1.27
18 rather than 15.5
=============================================  ==========  ==========  ===========

Neither reaches 1.30, so the next attempt has to narrow the band steps
towards the rule of the ring budget (f(31)/f(0) at least 1.22 times the
largest band step), rather than lift the top of each band, before the wider
phase buffer input can be adopted.
