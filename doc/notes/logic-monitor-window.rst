Frequency monitor window
========================

The first monitor compared the ring count over 128 reference cycles (5.12 us)
with the limit. The logic bench's override case forces the band one step up
and the code 8 away from the training's for 1 us, which runs the ring at
about 353 MHz against the 344 MHz limit, and that window let it pass: the
ckl logic ran above its timed period for about 2 us with no trip, because
the count averaged the excursion with the tracked 250 MHz around it.

The window is now 16 reference cycles (640 ns, 220 ring cycles at the limit,
so one count is about 0.5 % of it), and the same case trips the monitor. A
trip still averages over one window, so an excursion shorter than about a
window can pass, but the filter's time constant of about 300 ns keeps a code
step from moving the ring that fast, and a band override lasts as long as
its register holds it.

The case's check compared the DAC code at the port with the loop's code. After
a trip the loop is held in reset and the search's code drives the DAC until
the loop loads it again, so the check now compares with the code that
training drives (training_code in rx_top), which is the loop's code in normal
operation. The case still ends in relock after its restart, with 0 override
errors (logic bench, t-logic after this change).
