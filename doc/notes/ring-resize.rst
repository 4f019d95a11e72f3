Ring resized for its drawn node load
====================================

The drawn ring carries 19 to 21 fF of wire on each ring node, which a lumped
24 fF reproduces, and the present stage cannot reach 250 MHz with it (see the
note on the ring node load after extraction). Variants of the stage and bias
were run on the schematic with cw_outa and cw_outb at 24 fF, one point of the
ring bench (benches/ring.py) at a time. The best variant below is the ring of
circuits/ring.spice, drawn again for its sizes (see the note on the ring layout
after the resize), and the slice now simulates its extraction.

Best variant
------------

The inverters, keepers and node reset devices are 2.5 times their present
width, the starved devices and rail clamps 1.5 times, xmbp is narrowed so that
each rail carries 4.4 times the band leg current (4/3 now), and the band 3 leg
is widened. Every l is unchanged.

======================  ===========  ===========
Device                  Present      Resized
======================  ===========  ===========
xmps, xmns              32, 8 um     48, 12 um
xmpa, xmna (and b)      2, 1 um      5, 2.5 um
keepers, p and n        0.84, 0.42   2.1, 1.05 um
node reset, p and n     1.68, 0.42   4.2, 1.05 um
xmrt, xmrb              4, 2 um      6, 3 um
xmleg2                  3.3 um       8.25 um
xmbp                    24 um        10.8 um
======================  ===========  ===========

=====================  ==========  ==============  ==========  ============  ==============
Point                  Band, code  f(0), f(31)     f(31)/f(0)  Band steps    Phase steps
=====================  ==========  ==============  ==========  ============  ==============
tt                     2, 10       200.9, 329.4    1.64        1.24 to 1.28  195.1 to 201.7
tt, -40 C, 1.71 V      3, 7        212.5, 333.3    1.57        1.25 to 1.36  197.3 to 203.5
tt, -40 C, 1.89 V      2, 18       162.1, 296.9    1.83        1.25 to 1.38  198.1 to 205.0
tt, 125 C, 1.71 V      1, 12       194.5, 304.4    1.57        1.17 to 1.21  197.6 to 205.2
tt, 125 C, 1.89 V      0, 20       165.4, 287.2    1.74        1.19 to 1.22  193.5 to 203.0
slow                   2, 12       203.2, 291.2    1.43        1.18 to 1.21  195.6 to 205.1
ss, -40 C, 1.71 V      3, 19       176.0, 278.3    1.58        1.25 to 1.37  198.1 to 203.9
ss, -40 C, 1.89 V      3, 10       196.4, 327.7    1.67        1.25 to 1.39  197.9 to 204.6
ss, 125 C, 1.89 V      1, 19       172.0, 284.2    1.65        1.21 to 1.22  195.1 to 205.0
fast                   1, 20       152.6, 294.2    1.93        1.25 to 1.35  196.7 to 202.5
ff, -40 C, 1.71 V      2, 12       187.3, 326.3    1.74        1.25 to 1.33  196.8 to 201.8
ff, 125 C, 1.71 V      0, 11       195.7, 320.9    1.64        1.14 to 1.19  195.6 to 202.9
ff, 125 C, 1.89 V      0, 7        209.6, 356.8    1.70        1.16 to 1.20  195.8 to 203.5
=====================  ==========  ==============  ==========  ============  ==============

Frequencies are in MHz and phase steps in ps. Every ring bench row is met at
every corner and crossing, with 1.2 % left on tune_high at ss, -40 C, 1.71 V.
Two rules of the ring budget are missed. The per-band ratio at slow is 1.43
against 1.55, because hot slow devices at 1.71 V let the starved current
outrun the inverters at the top of the band. The ratio is 1.16 to 1.20 times
the largest band step at the cold points and at slow, against 1.22, because
the wider band 3 leg makes the band 2 to band 3 step 1.36 to 1.39. A hand run
of the bench deck at tt with the ring on its own supply gave 1.31 mA for the
ring, its phase buffers and its bias at 251.8 MHz, against 0.87 mA for the
present ring with 4 fF a node.

Other variants
--------------

The whole stage by 2 with 1.5 times its current reached only 246.4 MHz at
code 31 of band 3 at ss, -40 C, 1.71 V. The whole stage by 2.5 gave 274.2 MHz
at code 31 at tt. Inverters by 3 with the rails by 2 slowed band 0 at
ss, -40 C, 1.71 V to 95.9 MHz, at the edge of the bench's window.

Bench settling
--------------

After the reset is released, the period grows for a few cycles while the
stage rails settle (4.543, 4.659, 4.698 and 4.706 ns at ff, 125 C, 1.89 V,
band 0, code 0, in one variant). The bench dropped only the first 2 ns, so at
code 0 some phases reported their first settled period and others their
second, and the extracted ring at tt, 125 C, 1.89 V stopped the bench because
its phases disagreed on the period by 1.1 %. The same drift read code 0
slightly fast, which is the unsafe side of tune_low.

The bench now drops the first two rising edges of every phase, counted from
the release, and runs two ring periods longer. On the extracted ring at
tt, 125 C, 1.89 V it then gave band 0, code 21, with f(0) 160.7 MHz and
f(31) 283.6 MHz.
