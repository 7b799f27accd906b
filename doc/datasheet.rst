diewake-sar datasheet
=====================

diewake-sar is a 10-bit, 10 MS/s differential SAR ADC hard macro on IHP SG13G2, built from sg13_lv
MOS and cap_cmim capacitors on a 1.2 V supply. It serves the baseband I and Q paths of a burst-mode
receiver that sleeps between packets, and it trims its own comparator offset at every wake-up, before
its first sample.

The input is sampled on the top plates of two capacitive DACs by bootstrapped NMOS switches. A
StrongARM comparator with a 6-bit capacitive trim bank makes 11 decisions per sample. The bottom
plates are switched between vcm, vref and ground by merged-capacitor switching. The ten weights
(228, 130, 74, 42, 24, 14, 8, 4, 2 and 1 units) overlap, so the code is the sum of fixed nominal
weights and needs no weight calibration. The 42 and 4 weights form an attenuation group that samples
vin on its bottom plates, so that a 2.0 Vpp differential input fits the DAC's range. A SystemVerilog
sequencer runs the conversion, decodes the redundant decisions and runs the trim search.

The design has no feedback amplifier and no self-biased block. vcm_gen is a switched resistor
divider, and every other block is a switch, a gate or the clocked comparator, so no stability or
start-up row applies.

Ports
-----

=================  =========  ============  =================================================================
port               direction  level         description
=================  =========  ============  =================================================================
vinp, vinn         in         0.1 to 1.1 V  differential input, 0.6 V common mode, 2.0 Vpp differential full
                                            scale
vref               in         1.0 V         reference, from outside through its source impedance
vdda               supply     1.2 V         analog blocks and their control buffers
vddd               supply     1.2 V         sequencer
vss                ground     0 V           common ground
clk                in         130 MHz       conversion clock, 13 cycles per sample
enable             in         logic         rising edge wakes the macro, trims and converts, low powers it
                                            down at once, with or without clk. Hold enable low while vdda
                                            and vddd come up (see Wake-up and trim).
cal_skip           in         logic         held high at wake-up to load trim_in and skip the trim search
trim_in[5:0]       in         logic         preset trim code
code[9:0]          out        logic         offset-binary output code
valid              out        logic         high for one clk cycle with each new code
trim_out[5:0]      out        logic         trim code in use, for the host to store
=================  =========  ============  =================================================================

The macro netlist netlist/diewake_sar.spice has these pins, and holds sar_adc with the sequencer's
gate-level netlist, which ``make sequencer-netlist`` synthesises from rtl/sar_sequencer.sv with the
kit's standard cells.

Operation
---------

You supply a 130 MHz clock, so each conversion takes 13 clk cycles and the macro converts at
10 MS/s. The code of each sample appears on code[9:0] with valid high for one cycle.

==================  =======  ===============  =======  ============================================
clk cycle           cal      samp             clk_cmp  bottom plates
==================  =======  ===============  =======  ============================================
0, high phase       closed   low              low      all to vcm, top plates equalise near 0.6 V,
                                                       last code out with valid high
0 low to 1 high     open     high             low      vcm, attenuation group at vin
1, falling edge     open     falls, sampling  low      attenuation group returns to vcm
                             instant
2 to 12             open     low              clk      weight k switched right after decision k-1
==================  =======  ===============  =======  ============================================

With decisions b0 to b10 and s = 2b - 1, the code is clip(512 + T + b10 - 1, 0, 1023), where
T = 228 s0 + 130 s1 + ... + 1 s9. An input of +1.0 V or -1.0 V converts inside the clip, and an
over-range input clips at 1023 or 0 and never wraps.

Wake-up and trim
----------------

When enable rises, the sequencer synchronises the edge, starts vcm_gen with its fast divider and
waits for vcm and the bootstrap capacitors to settle. The top plates track the input through the
second half of the wait, while the fast divider still holds vcm. It then samples the input once and
shorts the top plates, so that both comparator inputs sit at the input common mode. The trim search
starts at code 32 and decides the six bits from the MSB down, each on a majority of 8 decisions.
Ties keep the bit cleared. A half step is connected during the search, so the residual is centred on
zero. The residual is within half a trim step only where the steps are equal. The middle step
(codes 31 to 32) varies most with mismatch, and where it is wide the residual can reach that step
less the half step. The first conversion follows.

=================================  ======  =======
step                               cycles  time
=================================  ======  =======
enable synchroniser                2       15 ns
vcm settles, top plates track      24      185 ns
sample and short                   3       23 ns
trim search, 6 x (8 + 1)           54      415 ns
first conversion and output        14      108 ns
total                              97      746 ns
=================================  ======  =======

For a warm wake-up you can hold cal_skip high and present a stored trim_out on trim_in. The search
is then replaced by loading trim_in, and the first code comes 43 cycles after enable.

Hold enable low while vdda and vddd come up. The sequencer is reset only while enable is low, so a
macro powered with enable high can skip the trim search or give no valid code until enable falls.

Power-down
----------

When enable falls, the sequencer resets at once, whether or not clk runs. clock_gate opens the
sampling switches, closes cal_switch and only then asserts pd, which clamps vcm and with it every
bottom plate to ground. The shorted top plates fall to about 0.12 V and never below ground. The
comparator's output latch is held in a fixed state.

In power-down the sequencer's standard cells stay on vddd and leak. At ff_hot they draw more than
the analog supplies, and the macro's total power-down current is over the specification's 2 uA (see
Results). The sequencer's outputs hold the drivers' inputs in power-down, so vddd must stay on.

Results
-------

Each figure names its source and its run. Model means the behavioural model in diewake/model.py
with parameters from block runs at the same corner. Extracted means that the comparator is
simulated from its extracted layout and every other block from its schematic with estimated wire
loads. Schematic means that no drawn block takes part. Logic means the sequencer's Icarus Verilog
benches, and flow the kit's OpenROAD flow timed at its slow and fast Liberty corners. The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives).

Every figure in the table comes from one clean-clone run of ``bash .ci/run`` on commit 9373514,
the run that the README's Results section names. Where a figure was met at every corner, the table
gives the worst one.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 12 18

   * - Figure
     - Limit
     - Result
     - Worst corner
     - Source
   * - SNDR, -1 dBFS at 4.8999 MHz
     - 54 dB (stretch 57 dB)
     - 58.84 dB
     - ff_hot
     - model
   * - SFDR, same record
     - 
     - 76.3 dB
     - ff_hot
     - model
   * - ENOB, same record
     - 
     - 9.48 bits
     - ff_hot
     - model
   * - model against transistors, RMS code difference
     - 0.7 LSB
     - 0.50 LSB
     - ss_cold
     - model and extracted
   * - DC level fit error, 12 levels
     - 2 LSB
     - 0.44 LSB
     - ss_cold
     - extracted
   * - gain of the level fit
     - 0.9 to 1.1
     - 0.971 to 0.980
     - ss_cold
     - extracted
   * - +1.0 V and -1.0 V inside the clip
     - 1 code
     - 9 codes
     - ff_hot
     - extracted
   * - +1.1 V and -1.1 V clip at 1023 and 0
     - met
     - met
     - every corner
     - extracted
   * - residual offset after trim, 90 mismatch samples
     - 1.95 mV
     - 0.69 mV
     - ff_hot
     - extracted
   * - residual offset at the conversion common mode
     - 1.95 mV
     - 0.66 mV
     - ff_hot
     - extracted
   * - offset before trim, same samples
     - reported
     - up to 6.75 mV
     - ff_hot
     - extracted
   * - mean trim step
     - 1.5 mV
     - 1.28 mV
     - ff_hot
     - extracted
   * - comparator decision, 1 mV input
     - 3 ns
     - 1.96 ns
     - ss_cold
     - extracted
   * - enable to first valid code, trim included
     - 1.5 us (stretch 0.8 us)
     - 0.748 us
     - ss_cold
     - extracted
   * - analog supply plus reference power, 10 MS/s
     - 200 uW
     - 73.4 uW
     - tt
     - extracted
   * - power-down current, vdda plus vref
     - 2 uA
     - 0.93 uA
     - ff_hot
     - extracted
   * - power-down current of the sequencer on vddd
     - reported
     - 4.02 uA
     - ff_hot
     - schematic, gate level
   * - power-down current, vdda, vref and vddd
     - 2 uA
     - 4.95 uA, not met
     - ff_hot
     - extracted and schematic
   * - top-plate parasitic p
     - 45 fF
     - 42.98 fF
     - ff_hot
     - extracted
   * - sampler SNDR, 32 samples at 15/32 of the sample rate
     - 62 dB
     - 65.17 dB
     - ss_cold
     - extracted
   * - worst terminal pair over vdda
     - 1
     - 1.18, not met
     - ss_cold
     - extracted
   * - sequencer bench failures and unknown outputs
     - 0
     - 0
     - 
     - logic
   * - setup and hold slack of the routed sequencer
     - 0 ns
     - 0.200 ns and 0.123 ns
     - slow, fast
     - flow
   * - router violations
     - 0
     - 0
     - 
     - flow
   * - comparator DRC errors and LVS
     - zero, match
     - zero, match
     - 
     - drawn

The residual offset after trim is the worst of the 90 mismatch samples. It is within half a trim
step only where the steps are equal. Where the middle step (codes 31 to 32) is wide, the residual can
reach that step less the half step (see Wake-up and trim).

Area
----

The drawn comparator with its trim bank measures 24.04 um by 53.31 um (1282 um2). The routed
sequencer of that CI run's flow takes a die of 42,801 um2 at 30 % core utilisation. The CDAC and the
other analog blocks are not drawn. These areas are reported and not bound.

.. image:: comparator_layout.png

.. image:: sequencer_layout.png

SNDR budget
-----------

The model gives each term's share of the input-referred error as the rise in the RMS error of a
quantiser when that term alone is added, at the worst corner for SNDR (ff_hot). The comparator's
noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient,
so the figure comes from a .noise run of the extracted input pair at its integration-phase operating
point, weighed by the integration window.

The figures are from the model bench of that CI run, at ff_hot. The last
column gives the same terms at the corner where each is largest.

==========================  ===========  ===========  ===========================
term                        budget,      model at     largest, corner
                            mV rms       ff_hot
==========================  ===========  ===========  ===========================
quantisation                0.58         0.585        0.585 at ff_hot
comparator noise, estimate  0.43         0.382        0.382 at ff_hot
capacitor mismatch          0.3          0.169        0.169 at ff_hot
reference settling          0.43         0.000        0.000 at every corner
sampling distortion         0.3          0.075        0.199 at ss_cold
kT/C                        0.1          0.114        0.114 at ff_hot
total                       0.95         0.732        0.732 at ff_hot
==========================  ===========  ===========  ===========================

kT/C is largest at ff_hot, where the capacitors are smallest and the temperature highest, and the
comparator's noise is largest there too, so ff_hot has the lowest SNDR, 58.8 dB. The model holds
0.096 mV rms of kT/C noise on the plates at ff_hot, about 0.106 mV at the input through the
sampler's gain of 0.91, just over its 0.1 mV budget. Each share in the table is the rise in one
record's error over the quantiser's, so a share this small scatters between runs. The run of 8d7d80d
gave 0.101 mV with nearly the same capacitors. Sampling distortion is largest at ss_cold, from the
sampler's third harmonic, and sets the model's SFDR of 68.2 dB there.

The model also moves the comparator's threshold with the weights already switched, by -2.03 mV
(ss_cold) to -3.38 mV (ff_hot) with every weight switched as for a positive input, from the block
run benches/model_ends.sp of the same CI run. The comparator's common-mode kick at the start of each
decision reaches the two plates through the unequal paths to vref and vss. The term widens the
codes by 0.2 to 0.3 %, and no budget term holds it.

.. image:: model_spectrum_ff_hot.png

.. image:: levels_tt.png

.. image:: trim_residual.png
