Activity from an RTL trace
==========================

Read with ``read_vcd -scope activity_bench/bench/dut``, the logic bench's trace
annotated 74 pins of about 19,500, namely the ports. OpenSTA matches a VCD
variable to a pin by its hierarchical path, while the flattened netlist keeps
an RTL register as a net with a dotted name (``rx_logic.capture.samples[3]``)
driven by a cell such as ``rx_logic.capture.samples[3]$_DFF_PN0_``.

The flow script now reads the trace itself and writes one annotation for every
RTL bit, with its toggle density and duty over the recorded window. The power
session finds each name as a net and sets that activity on the pin that drives
it. Names that synthesis removed are skipped, and every net that is not
annotated takes the activity that OpenSTA propagates through the logic from the
annotated ones. The share of annotated pins is printed as
activity_annotated_share.
