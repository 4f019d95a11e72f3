Register map
============

The receive logic is controlled and observed through an 8-bit register port (rtl/registers.sv, instanced in rx_top). The port is synchronous to ref_clk, the 25 MHz reference, because the reference runs whenever the chip is powered. A ring that does not start stops ckl and with it the 125 MHz domain, and enable and restart must still work and the failure must still be readable. Control registers live in the reference domain. Status is produced in the 125 MHz domain and reaches the port through a snapshot that is refreshed by a toggle handshake.

Port
----

===================  =========  ==============================================================
Signal               Direction  Function
===================  =========  ==============================================================
reg_address[7:0]     in         register address, sampled on the rising edge of ref_clk
reg_write_data[7:0]  in         data written when reg_write is asserted
reg_write            in         writes reg_write_data to reg_address at the rising edge
reg_read_data[7:0]   out        register at the address of the previous rising edge
===================  =========  ==============================================================

A write takes one ref_clk cycle. A read returns its data in the cycle after the address is presented, because reg_read_data is registered. Reads have no side effects, and every byte of the map can be read in any order. Addresses that are not listed read 0 and ignore writes. The whole block is reset by rst_n.

Registers
---------

Fields that are not listed read 0. Access RW marks a register that reads back what was written, W a command that reads 0, and R a status field.

=======  =============  ====  ================  ======  =====  ======================================================
Address  Register       Bits  Field             Access  Reset  Description
=======  =============  ====  ================  ======  =====  ======================================================
0x00     IDENTITY       7:0   identity          R       0xBA   fixed value to check the port
0x01     VERSION        7:0   version           R       0x01   version of this map
0x02     CONTROL        0     enable            RW      1      1 trains the slice, 0 holds the ring in reset
0x02     CONTROL        1     freeze            RW      0      1 holds the status snapshot for reading
0x03     COMMAND        0     restart           W       0      1 resets the ring and trains again from any state
0x03     COMMAND        1     clear             W       0      1 clears BIT_COUNT and ERROR_COUNT
0x04     LOOP           2:0   shift             RW      3      shift of the FIFO-to-DAC loop
0x05     BAND_OVERRIDE  1:0   band              RW      0      band driven to the ring while force is set
0x05     BAND_OVERRIDE  7     force             RW      0      1 overrides the training's band
0x06     CODE_OVERRIDE  4:0   code              RW      0      DAC code driven to the ring while force is set
0x06     CODE_OVERRIDE  7     force             RW      0      1 overrides the training's DAC code
0x10     STATE          2:0   state             R       0      training state, see below
0x11     CAUSE          2:0   cause             R       0      cause of FAIL, see below
0x12     FLAGS          0     ring_reset        R       1      the ring is held in reset (live)
0x12     FLAGS          1     ring_dead         R       0      no ckl within the time-out after the ring reset (live)
0x12     FLAGS          2     prbs_locked       R       0      the PRBS7 checker is locked
0x13     BAND           1:0   band              R       0      band driven to the ring, override included
0x14     CODE           4:0   code              R       0      DAC code driven to the ring, override included
0x15     LOOP_CODE      4:0   loop_code         R       0      DAC code of the training and loop
0x16     BASE_CODE      4:0   base_code         R       0      base code of the loop
0x17     FILL           5:0   fill              R       0      FIFO fill, centred at 32
0x18     FIFO_EVENTS    7:0   fifo_events       R       0      FIFO overflows and underflows in PRBS_LOCK and LOCKED
0x20     BIT_COUNT0     7:0   bit_count[7:0]    R       0      bits checked by the PRBS7 checker while locked
0x21     BIT_COUNT1     7:0   bit_count[15:8]   R       0
0x22     BIT_COUNT2     7:0   bit_count[23:16]  R       0
0x23     BIT_COUNT3     7:0   bit_count[31:24]  R       0
0x24     ERROR_COUNT0   7:0   errors[7:0]       R       0      bit errors found by the PRBS7 checker while locked
0x25     ERROR_COUNT1   7:0   errors[15:8]      R       0
=======  =============  ====  ================  ======  =====  ======================================================

The reset values of the status fields are those of the snapshot before the first handshake. The fields marked live are read from the reference domain on every read. Every other status field comes from the snapshot. STATE and CAUSE are live during RESET, ACQUIRE and a FAIL of the reference domain (causes acquisition, ring, acquisition time-out and ring_fast), because the search runs there and the 125 MHz domain is held in reset, and they are read from the snapshot from 16 ref_clk cycles after the search has released the 125 MHz domain into TRACK.

=====  =========  ======================================================
Value  STATE      CAUSE
=====  =========  ======================================================
0      RESET      none
1      ACQUIRE    acquisition (no band and code reach the target count)
2      TRACK      ring (no ckl after the ring reset)
3      CENTRE     no_transitions (watchdog)
4      PRBS_LOCK  fifo (three FIFO errors within one spread period)
5      LOCKED     acquisition time-out
6      FAIL       PRBS lock time-out
7                 ring_fast (the frequency monitor's count passed its limit)
=====  =========  ======================================================

The bit count advances by 8 for every word checked while the PRBS7 checker is locked and stops at 0xFFFFFFF8, which is reached after 4.29 s at 1.0 Gb/s. The error count stops at 0xFFFF. Both counts are cleared by the clear command, by a ring reset, and whenever training enters CENTRE, because the checker restarts there. FIFO_EVENTS stops at 255 and is cleared only by a ring reset.

Normal operation
----------------

After rst_n the enable bit is set, so the slice trains at power-on without any write. Software polls STATE until it reads LOCKED (5) or FAIL (6), and reads CAUSE on a failure. A restart is requested by writing 1 to COMMAND bit 0. It pulses ring_reset, and training runs again from RESET. Writing 0 to the enable bit holds the ring in reset until 1 is written again.

Multi-byte counts must be read from one snapshot. Set the freeze bit in CONTROL, read the bytes of BIT_COUNT and ERROR_COUNT, then clear the freeze bit. While freeze is set, no snapshot field changes. The handshake keeps running, so control writes still reach the 125 MHz domain. The live FLAGS bits and the FAIL reading of a dead ring (see below) also stay live. A rst_n or a ring reset clears the snapshot even while it is frozen. Without the freeze, the bytes of one count can come from two snapshots and a carry between them can be lost.

Clock crossing
--------------

Every status field crosses in one snapshot, so the fields of one snapshot were all taken on the same 125 MHz edge. The reference side toggles a request. The 125 MHz side sees it through two flops (request_sync), copies every status field into a holding register and returns the toggle as the acknowledge. The reference side sees the acknowledge through two flops (acknowledge_sync) and then copies the holding register into its readable shadow and toggles the request again. One round trip takes 3 ref_clk cycles (120 ns) with clk_half at 125 MHz.

The control fields bound for the 125 MHz domain (shift, the overrides and the clear command, which is carried as a toggle) ride the same handshake. They are copied into control_held when the request toggles and stay still for the whole round trip, and the 125 MHz side copies them when it answers. A write to these fields therefore takes effect within two round trips (240 ns).

A status field read through the port is at most 8 ref_clk cycles (320 ns) older than the read data, from the 125 MHz edge that sampled it to the ref_clk cycle in which reg_read_data shows it. The logic bench and the register testbench judge reads against this bound.

Both synchronisers are plain two-flop chains named \*_sync, so that a flow constraint can find them. control_held and the holding register cross without synchronisers, because each is read only while the handshake holds it still.

Overrides
---------

Setting the force bit of BAND_OVERRIDE drives the ring's band from the register, and setting that of CODE_OVERRIDE drives the ring's DAC code. The two are independent. Clearing a force bit returns the ring to the training's own band or code. BAND and CODE report what the ring receives, and LOOP_CODE reports the code that the training and loop would drive.

The training is not told of an override and keeps running. The override does not act during the search, because the 125 MHz domain is held in reset there, and in TRACK and LOCKED the loop steers a code that does not reach the ring, so the FIFO fill is no longer regulated. An override that takes the ring above the monitored limit ends training in FAIL with cause ring_fast, which holds the 125 MHz domain in reset and so returns the ring to the search's band and code. Depending on how far the ring is moved, training can stay in LOCKED with wrong data, or leave it through FIFO errors or the transition watchdog and end in FAIL. After the override is cleared, a restart must be written to train the slice again. An override is meant for bring-up and for measuring the ring at a chosen band and code.

The override is applied in the 125 MHz domain and therefore needs a running ring. A ring reset returns the 125 MHz copies to their reset values, so the ring receives the training's band and code until the first handshake after the reset applies the override again.

Restart and a dead ring
-----------------------

A ring reset (rst_n, a restart or enable cleared) resets the 125 MHz domain, including its acknowledge and request_sync flops. The handshake recovers with the request at either level. If the request is high, the 125 MHz side sees a request that it has not acknowledged and answers it once its reset is released. If the request is low, the reset acknowledge already matches it, and the reference side copies the cleared holding register and requests again. While the ring is held in reset and during the search the reference side also clears its shadow.

A ring that does not start gives no ckl, so no acknowledge returns and the shadow keeps the last snapshot. STATE and CAUSE then read FAIL and ring, and FLAGS bit 1 is set, because ring_control detects the dead ring in the reference domain. enable and restart act directly in the reference domain, so a restart works with a dead ring.

Verification
------------

The register testbench (tests/test_registers.py on the block alone, Icarus) checks the reset values, the read-back of every control register, the arrival of a control write in the 125 MHz domain within two round trips, the mapping of every status field, the snapshot latency at three phases of the round trip, the freeze rule, the single pulse of each command, the overrides, the frozen shadow with a stopped 125 MHz clock, and the recovery after a ring reset begun with the request at either level.

The logic bench runs rx_top in Icarus on the ring model and drives the port from a bus driver on ref_clk. Its register cases are these:

==============  ==================================================================================
Case            Check
==============  ==================================================================================
restart         a restart written in LOCKED pulses ring_reset, and training ends in LOCKED again
override        band and code overrides move the ring's band and code away from the training's,
                clearing them returns the training's, and a restart then ends in LOCKED
status_read     120 reads of STATE, CAUSE, BAND, CODE, BASE_CODE and FILL in LOCKED each match a
                value that the internal status held within 320 ns before the read, and two frozen
                reads of the counts lag the internal bit count by at most 320 bits and grow
FAIL cases      STATE and CAUSE read through the port give FAIL and the expected cause
==============  ==================================================================================

The bench prints the number of cases that fail these checks as register_failures, which must be 0.

Results
-------

The logic bench was run by hand on commit dd67a27 (``signoff sim signoff/barso.toml logic``, RTL in Icarus on the ring model, no transistor corner). All 32 cases ended as expected, with the two listed misses described in the datasheet, and register_failures was 0. The three register cases gave these outcomes:

==============  ======================================================================================
Case            Outcome
==============  ======================================================================================
restart         ring_reset pulsed after the write, LOCKED again at the end of the run
override        band 1 forced to 2 and code 18 forced to 26 reached the ring, the training's band 1
                and code 17 returned when cleared, LOCKED again after the restart
status_read     120 reads with none outside 320 ns, bit count 21112 and then 26752 five microseconds
                later, error count 0
==============  ======================================================================================

During the 1 µs of the override the training stayed in LOCKED and counted no FIFO event. Over the whole run the watchdog's idle count peaked at 7 of the 32 that end training. Every FAIL case read FAIL and its cause through the port, the dead ring included. The other figures of the bench did not change (latency 87.27 ns, training 53.51 µs, 0 unknown output bits after reset).

Synthesis of rx_top with Yosys (read_slang, synth, then dfflibmap and abc on the sky130_fd_sc_hd tt library) on the same commit found no latch and no multiple driver. The block adds 260 flip-flops, most of them the holding register and the shadow of the 86 status bits.

==========================  ============  ===========
Figure                      Without       With
==========================  ============  ===========
generic cells (synth)       5394          6155
sky130_fd_sc_hd cells       4695          5409
flip-flops                  562           822
cell area (µm²)             39452         49564
==========================  ============  ===========
