Stand-in sampler one cycle late
===============================

With the bridge fixed, samples 16 to 19 of the stand-in lane were wrong in about half of the windows. The XSPICE d_dff and d_dlatch add rise_delay and fall_delay of 1 ns on top of their clock and data delays, so those samplers' outputs reached the ckb latch after it had closed. The stand-in models now set both to 1 ps. The transistor blocks do not have this fault, but the stand-ins close the bench first, so a wrong delay there looks like a decoder fault.
