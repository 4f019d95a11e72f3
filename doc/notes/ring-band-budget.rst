Ring band budget
================

The ring budget in the plan asks for f(31)/f(0) of at least 1.55 in the kept
band at the weakest point, and for that ratio to be at least 1.22 times the
largest band step, so that four bands leave no gap between 225 and 275 MHz.
Both rules stand in for the tuning rows (tune_low at most 225 MHz and
tune_high at least 275 MHz at every corner and crossing), which the extracted
ring meets with at least 2 % to spare. The rules themselves are missed, and
five changes to the ring, each recorded in its own note, did not close them.

=========================================  ======================  ===========================
Attempt (note)                             f(31)/f(0), weakest     Ratio over the largest step
=========================================  ======================  ===========================
control converter compared with a copy of  1.59 at slow (1.35      not measured then
iring (Tuning range at the slow corner)    before), first ring
stage resized for its drawn node load      1.43 at slow            1.16 to 1.20 (cold points
(Ring resized for its drawn node load)                             and slow)
stage scaled by k after extraction (Ring   1.24 to 1.34 with the   1.05 (k = 2.5, band steps
node load after extraction)                starved devices alone,  up to 1.18)
                                           1.63 with the whole
                                           stage at k = 2, which
                                           kept band 3 at tt
layout after the resize (Ring layout       1.46 at slow            1.20 at slow (band steps
after the resize)                                                  up to 1.22)
band legs, wider phase buffers and their   1.53 at slow            1.14 (ss, -40 C, 1.71 V)
cross-coupling (Phase steps of the
extracted ring under mismatch, Band grid
of the changed ring)
=========================================  ======================  ===========================

The best figures are those of the present ring, from the ring bench on its
extraction: 1.53 at slow and 1.14 times the largest band step at ss, -40 C,
1.71 V.

The top of a band is set by the stage inverters, not by the starved current,
so the tuning curve flattens above code 16 (f(31)/f(16) of 1.12 to 1.24).
Hot slow devices at 1.71 V let the starved current outrun the inverters
there. Wider inverters add node load, which the band legs then have to buy
back in current, and in hand-run decks of the extraction neither 1.25 times
wider inverters (1.25), a larger vref resistor (1.27) nor narrower keepers
(1.23) raised f(31)/f(16) enough (Band grid of the changed ring). Closing the
rules needs another stage, for example one whose inverters are starved from
both rails, and every layout and phase-step figure would have to be taken
again. The rule stays open with its best figures, while the tuning rows it
protects are met at every corner and crossing.
