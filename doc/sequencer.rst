Sequencer
=========

The sequencer is the logic of gushold around sample_hold. It runs on sg13g2_stdcell at VDDL, is
clocked by CLK, and drives sample_hold's WIN and MODE[1:0]. It also tells the main converter which
CLK edge was sampled (CAPTURE) and tells the delta-sigma converter when the held value can be read
(READY). The RTL is ``rtl/sequencer.sv``, and ``make build/sequencer/sequencer_gates.v`` writes its
gate netlist with Yosys (``synth/sequencer.tcl``, typical Liberty).

Operation
---------

Captures are N clocks apart, with N from 4 to 512. For each capture WIN rises on the CLK rising edge
one period before the captured edge and falls on the captured edge. sample_hold tracks while WIN is
high and CLK is low, so track lasts the last low half-period and ends on the captured edge itself.
With N = 6 and a capture on edge 0, the next window runs like this:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - CLK edge
     - What happens
   * - rising 0
     - WIN and CAPTURE fall, sample_hold samples and starts its hold
   * - rising 3 (60 ns)
     - READY rises, the held value is settled
   * - rising 5
     - WIN rises, CAPTURE rises, MODE takes the next capture's value
   * - falling 5
     - track starts, READY falls
   * - rising 6
     - captured edge of the next window

At N = 4 the READY rise and the WIN rise fall on the same edge, and READY is high for 10 ns.

N[9:0] is a 10-bit input. Values below 4 run as 4 and values above 512 run as 512, with N_CLAMPED
asserted. N and TEST are read only on the edge that opens a window. They set that capture's MODE
and the number of clocks to the capture after it, so a change in the middle of a window or a hold
takes effect at the next window and never cuts one short. Both are read without a synchronizer, so
they must come from registers clocked by CLK.

In test mode the windows step through the table below and then start again from the top for as long
as TEST stays high. The last +VREF capture is held for 16N clocks so that droop can be read early
and late. When TEST falls, the next window samples the input (MODE 00) and the steps start from the
top when it rises again.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Step
     - MODE
     - Clocks to the next capture
   * - +VREF
     - 01
     - N
   * - -VREF
     - 10
     - N
   * - shorted input
     - 11
     - N
   * - +VREF, long hold
     - 01
     - 16N

Reset
-----

RST_N clears every register at once and its release is taken through two flip-flops on CLK rising.
The first window opens on the third CLK rising edge after RST_N rises. The first 20 captures run at
N = 4 with MODE 00 and with CAPTURE and READY held low, and the programmed N and TEST follow. After
a long reset the CMFB control can sit at a rail, and each capture removes only 29% of that error.

A reset asserted while sample_hold tracks lowers WIN at once, so sample_hold takes one sample at that
moment. It is not marked by CAPTURE and no READY follows it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - 50 MHz main clock, rising edge samples
   * - RST_N
     - in
     - reset, active low
   * - TEST
     - in
     - test mode
   * - N[9:0]
     - in
     - clocks between captures
   * - WIN
     - out
     - sampling window to sample_hold, from a flip-flop on CLK rising
   * - MODE[1:0]
     - out
     - 00 input, 01 +VREF, 10 -VREF, 11 shorted input, from flip-flops on CLK rising
   * - CAPTURE
     - out
     - high from the window's opening edge to its captured edge, from a flip-flop
   * - READY
     - out
     - held value settled, from two flip-flops through one gate
   * - N_CLAMPED
     - out
     - N outside 4 to 512, read with N at the window's opening edge

Timing rules
------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Signal
     - Rule
   * - WIN
     - Changes only on CLK rising, from a flip-flop, and is high for exactly one period.
   * - MODE[1:0]
     - Changes only with WIN's rising edge and holds until the next one. A MODE that moved on the
       captured edge could swap the bottom plates from +VREF to -VREF at ss before SUM has opened.
   * - CAPTURE
     - High at the CLK rising edge that is captured and low at every other CLK rising edge, so a
       register in the main converter clocked by CLK pairs it with the sample taken on that edge.
   * - READY
     - Rises 60 ns (three clocks) after the captured edge, when the held value is settled, and falls
       on the CLK falling edge that starts the next track. Its rising edge is the read instant for
       the delta-sigma converter.

READY is the only output that moves on CLK falling. A register on the falling edge samples WIN, and
READY is the AND of that register and one on the rising edge. The two never change on the same
edge, so READY cannot glitch.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Register
     - Bits
     - Contents
   * - reset_sync
     - 2
     - release of RST_N
   * - count
     - 14
     - clocks left until the next window opens
   * - n_used, long_hold
     - 10, 1
     - spacing after the current capture (N or 16N)
   * - warm_count
     - 5
     - warm-up captures done, up to 20
   * - test_step
     - 2
     - next step of the test sequence
   * - age, counted
     - 2, 1
     - clocks since the captured edge, and whether that capture was marked
   * - ready_set
     - 1
     - READY's rising-edge half
   * - track_started
     - 1
     - WIN sampled on CLK falling, READY's falling-edge half

Yosys maps the design onto 227 cells with 43 flip-flops (sg13g2_dfrbpq_1) and 3823 um2 of cell area
at the typical corner. The falling-edge register is a rising-edge flip-flop behind a clock inverter.

Verification
------------

The testbench ``tb/sequencer_tb.sv`` runs the RTL with the real-number model of gushold in Verilator,
and runs again in Icarus on the gate netlist with the kit's stdcell models, which Verilator can't
simulate. Its model runs with every error term off and its timing at the limits, not at fitted figures: the
sampling instant 0.5 ns after CLK rising (the edge of the aperture row), and a held value 0.5 mV
short of a full-scale 0.8 V (the settling limit). The stimulus uses a fixed seed. It runs N = 0, 3, 4, 5, 511, 512
and 1023 in normal and test mode, random N and TEST changed inside a window, and resets inside a
track, inside a hold with READY high and inside the test sequence.

A reference sequence in the testbench predicts each capture from N and TEST as they were on the
window's opening edge. Every sampling instant of the model (its ``samples`` count and ``sampled_at``
time) is checked against it for the CLK edge it falls on, the spacing from the last capture, MODE,
CAPTURE and N_CLAMPED. READY must rise exactly 60 ns after a marked captured edge, and fall on the CLK
fall where track starts. The model's output is read every nanosecond while READY is high and must
stay within 0.5 mV of the held value. Every output is checked to change only on its own edge, and
once per time step. Each violation prints a line, and the run ends with ``bench_failures``. Icarus
draws other random values from the same seed, so the two runs see different random N.

The reset test ``tb/sequencer_reset_tb.v`` runs the gate netlist in Icarus with the kit's stdcell
models. The registers start unknown, the clock runs for three cycles before RST_N is asserted for
three, and every output bit is then read 1 ns after each CLK edge for 3000 cycles, with a second
reset on the way. It prints ``reset_unknowns``, the number of readings that are X or Z, and refuses
the run when fewer than 50 windows opened.

The bench ``sequencer`` in ``signoff/gushold.toml`` runs ``scripts/sequencer_bench.tcl``, which
builds all three in its run folder and prints two figures: ``bench_failures``, the sum over the RTL
and gate runs, and ``reset_unknowns``. It runs once, because the logic is timed at its own corners
by the flow. It read ``bench_failures = 0`` and ``reset_unknowns = 0``.

On the transistors
------------------

``spice/gushold.spice`` is the whole IP: the gate netlist, compiled by Icarus with the kit's cell
models into ``build/sequencer/sequencer_cosim.vvp`` (``cosim/sequencer_cosim.v`` gives it the one
input vector and one output vector that d_cosim takes), joined to sample_hold through ngspice's
d_cosim. Its inputs are read at VDDL/2, and its outputs leave through kit buffers at VDDL, so
phase_gen sees the edges of a real cell. The kit's cell models carry no delays, so the d_cosim delay
of 0.2 ns stands for the CLK to Q delay of sg13g2_dfrbpq_1 in the kit's typical Liberty. That keeps
WIN and MODE arriving after CLK, as a flip-flop's would.

The cosim bench (``benches/cosim.spice`` with ``meas/cosim.tcl``, at tt) releases reset, runs the
20 warm-up captures and one test sequence at N = 4 on the transistors, 3.19 us in all. The post
counts the warm-up captures before the first one that CAPTURE marks, checks CAPTURE at every CLK
rising edge, READY's rise 60 ns after each test capture and its fall where the next track starts,
that MODE moves only with WIN's rising edge and steps through 01, 10, 11 and 01, and that the output
holds while READY is high. It reads the test-mode gain error and shorted input as the selftest
bench does. The netlist in d_cosim can run only once, so the bench has no first transient for its
preset and starts from the typical operating point, and the common mode is checked from the first
test capture on. In the clean-clone CI run of commit 6e4c3d3 it read 20 warm-up captures, 4 test
captures in MODE 01, 10, 11 and 01, no rule broken, a gain error of -0.142%, a shorted-input readback
of -0.003 mV, and an output that moved by 1.2 uV while READY was high. The +VREF capture held for 16N
clocks moved by 0.1 uV between its reading at 50 ns and the end of its hold.
