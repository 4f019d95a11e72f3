Icarus shifts an unpacked array by elements
===========================================

The watchdog's testbench delays the picked bits by three windows, as the
detector and the down-sampler do in rx_logic. It was first written as
``delay = '{value, delay[0], delay[1]}`` on an unpacked array. Icarus Verilog
13 assigns such a pattern element by element, so ``delay[1]`` already read the
new ``delay[0]``. With 1, 2 and 3 in the array and 9 assigned, it held 9, 9 and
9 where 9, 1 and 2 were due. The picks then reached the watchdog three
windows early, and the unit test of the decrement read two of three valid
windows as idle.

The testbench now shifts the array with a loop from the last element down.
