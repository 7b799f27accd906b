Design review
=============

The plan of diewake-sar was reviewed before any design work, from the specification and the plan alone.
Each row below is a fault that the review showed with a concrete case, together with its fix and the
run or test that covers it. A part that is not built yet is named where its rule lives. The state of
each run is in the README's table of results and in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - critical
     - Power-down entry just after a sample at 0.1 V. When the bottom plates go from vcm to vss while
       the top plate floats, the plate falls to about -0.39 V. The comparator input then sees 1.71 V
       from gate to drain at ff_hot, and the sampling switch conducts backwards.
     - clock_gate opens samp, closes cal_switch and only then asserts pd to the drivers. The shorted
       plates fall to about 0.12 V. cal_switch stays closed until the next wake-up.
     - powerdown bench, entering mid-conversion. stress bench with the entry.
   * - DR-2
     - critical
     - The DAC reaches only 1.0 V times 527/(527 + p). With p of 16 units the code clips at 0.94 V,
       so 2.0 Vpp cannot be converted.
     - An attenuation group of about 27 + p units samples vin on its bottom plates and returns to vcm
       after the sampling instant.
     - levels bench: dc_gain rows, full_scale_inside and overrange_clips.
   * - DR-3
     - critical
     - An agreement sine at 4.375 MHz moves 9.4 codes per ns. A sampling delay of 100 ps alone gives
       1.0 LSB RMS, and one unit of p that the model lacks gives 0.79 LSB.
     - Sine at 3/16 of the sample rate. The model takes the sampling delay, gain and offset from block
       runs at the same corner, with mismatch off on both sides.
     - model_agreement row, agreement bench at every corner.
   * - DR-4
     - critical
     - A row with samples and no corners runs at the typical corner alone, so the trim rows would never
       run at ss_cold or ff_hot.
     - The trim rows name all three corners.
     - trim_residual and offset_before_trim rows.
   * - DR-5
     - major
     - A trim polarity inverted in the logic sends the search to code 0 or 63 and leaves 16 to 31 mV of
       offset, while every bench that runs its own search passes.
     - The trim bench runs the sequencer's own search in d_cosim and measures the residual at trim_out.
     - trim bench. logic_bench row with a seeded noisy comparator model, and the trim_polarity fault.
   * - DR-6
     - major
     - enable falls and clk stops 10 ns later, before a synchroniser's second edge. The sequencer
       freezes with vcm_gen on, and the keeper alone draws 2.5 times the power-down limit.
     - enable low resets the sequencer asynchronously and gates vcm_gen, samp and clk_cmp. Only its
       rising edge is synchronised.
     - powerdown bench, second entry with clk stopped one cycle after enable falls.
   * - DR-7
     - major
     - With enable low from the start the comparator never evaluates. The NAND latch sits at its
       metastable point and both gates draw crowbar current at ff_hot.
     - The latch is forced to a fixed state while enable is low. The powerdown bench averages the last
       200 ns after a wake-up and two conversions, and prints whether the operating point converged.
     - powerdown_current and powerdown_operating_point rows.
   * - DR-8
     - major
     - XSPICE bridges and d_cosim default to 1 ns delays. clk_cmp would then rise 2 ns after clk and the
       sampling instant would move 2 ns late.
     - clock_gate makes samp, cal and clk_cmp from clk with transistor gates, enabled by sequencer levels
       that change in the opposite phase. Every bridge and the d_cosim instance carry an explicit
       clock-to-output estimate.
     - levels and wakeup at ss_cold. The trim bench prints the comparator's decision time.
   * - DR-9
     - major
     - A search from the MSB truncates and leaves up to a whole step. The input-referred step of a
       capacitive trim grows 1.5 to 3 times from ss_cold to ff_hot, and the needed capacitance is
       smaller than the smallest cap_cmim.
     - MOS-gate trim capacitors, a half step that centres the search, a step of at most 1.5 mV at its
       largest corner and a range of at least four sigma at its smallest.
     - trim bench: trim_step row and the printed range.
   * - DR-10
     - major
     - An input pair sized for four sigma adds 30 to 35 fF in reset, so p reaches about 58 fF, and the
       outer DC level clips at ff_hot.
     - p is budgeted at 45 fF and reported by a block run. The attenuation group is chosen from it.
     - parasitic bench and top_plate_parasitic row. levels at every corner.
   * - DR-11
     - major
     - With the wake-up prologue the first code arrives after about 320 ns even with cal_skip, so a
       1.4 us levels run misses its twelfth code.
     - Runs long enough for every code they judge, and the CPU time of CI is recorded.
     - CI wall time in the README.
   * - DR-12
     - major
     - Near Nyquist the sampling switch turns on with its gate rising to vin + vdda while the top plate
       still holds the previous sample, up to 2.2 V from gate to drain.
     - A reset half-cycle with cal_switch closed and the bottom plates at vcm brings both plates near
       0.6 V before samp rises. The boosted gate rises no faster than the plate follows.
     - stress bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - major
     - samp falls through clock_gate while the sequencer moves the attenuation group from vin to vcm on
       the same clk edge. A fast sequencer moves the bottom plates while the sampling switch still
       conducts, and part of the attenuation is lost.
     - The group's drivers take their track signal from the bootstrapped switches and return to vcm
       only once their vin gate is off, so no logic delay times this edge. The vin gate opens after
       the switch at every corner and crossing (FC-2 below).
     - sampler_sndr row at every corner. dac_settling block bench (make blocks, make crossings).
   * - R2-2
     - major
     - A host that keeps clk running in power-down clocks the sequencer's tree, about 50 uA on vddd,
       which the power-down row does not count.
     - clock_gate gates the sequencer's clock with enable through a latch. The powerdown bench keeps
       clk running in its first entry.
     - powerdown bench. The sequencer_supply bench gives the gate-level sequencer's own vddd current,
       3.9 uA at ff_hot, which the power-down goal adds to the analog current. The goal is not met
       and is on the pending list.
   * - R2-3
     - major
     - A trim search that ends at code 0 or 63 is not caught by the wake-up row, because the first code
       and the settled code share the wrong trim.
     - The wakeup bench converts a large input after a searched wake-up and again after a preset-trim
       wake-up, and the first code must agree with both within 2 LSB.
     - first_code_agrees row.
   * - R2-4
     - major
     - A half step that is always connected shifts the search and the conversions alike, so the
       residual still spans a whole step.
     - The half step is connected only during the search, with the polarity that centres the residual.
     - trim bench.

Review of the first cut
-----------------------

The first cut, converting at every corner on schematic, was reviewed from its netlists, its benches
and the records of one clean-clone CI run. The results of the covering runs are in the README's
table of results, and what is still open is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 25

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC-1
     - critical
     - The trim reached only 2.2 sigma of the untrimmed offset. The signed offset at code 32 had a
       sigma of 6.8 mV at ss_cold against a half range of 14.9 mV, from a 2.4u x 0.5u input pair and
       minimum-length latch NMOS.
     - A 3.2u x 1u input pair in two fingers and 3u x 0.26u latch NMOS. The trim bench prints the
       signed offset, and the trim_spread row bounds it at three sigma of the half range.
     - trim_spread, trim_residual and trim_step rows at every corner on the extracted comparator.
   * - FC-2
     - critical
     - The attenuation group stopped tracking 156 to 386 ps before the bootstrapped switch opened,
       and the sampler alone gave 49.9 dB at ss_cold.
     - Drivers of their own for the group, whose track input comes from each switch after its gate
       has fallen. The sampler bench prints the group's lag.
     - sampler_sndr row (62 dB) at every corner. Block runs at the crossings.
   * - FC-3
     - major
     - The 12 DC levels bent by 1.52 LSB at ss_cold with no mismatch, three times the 0.5 LSB
       budget.
     - The bend came from the group's early sampling of FC-2. After its fix the fit error at ss_cold
       and ff_hot was quantisation alone, and at tt the first conversion after the wake-up read one
       code low because vcm had not recovered from the top plates' first track. The top plates now
       track through the second half of the wait, and the levels bench at tt gives 0.43 LSB.
     - dc_levels and dc_levels_typical rows at every corner.
   * - FC-4
     - major
     - The worst terminal pair was 1.36 times vdda at ss_cold, from a driver NAND kicked below
       ground and logic nodes overshooting the rail.
     - Drivers with no series stack and no floating node, with estimated wire loads on every inner
       node. Two causes remain, a bottom plate lifted at the end of a conversion and the trim selects
       lifting the integrating nodes (design notes).
     - terminal_stress row at every corner. Open, on the pending list with its figure.
   * - FC-5
     - critical
     - Whole-circuit decks took up to an hour on a slower machine, against 40-minute time-outs, and
       CI could not finish on 2 cores in two hours.
     - The default truncation tolerance with XSPICE present, trapezoidal integration at reltol 3e-4,
       and 679 transistors instead of 931, each checked against the codes, then block runs shared
       by the model and agreement benches and the longest project benches started first (design
       notes).
     - CI wall time and CPU total in the README. The 30-minute and 2-core aims are missed and on
       the pending list.
   * - FC-6
     - major
     - cal_switch left about half of the plate difference at the end of the reset phase at ss_cold.
     - No change. The remaining 172 mV is harmless, for the reasons beside cal_switch and in the
       design notes.
     - sampler bench, which prints the plate difference at the end of reset at every corner.
   * - FC-7
     - minor
     - The unit capacitor was under the kit's minimum MIM area.
     - A 1.145 um square unit (1.311 um2). The group is the 42 and 4 weights, chosen from the measured
       p.
     - top_plate_parasitic, full_scale_inside and overrange_clips rows at every corner.
   * - FC-8
     - minor
     - make demo runs a 2 us whole-circuit deck before it prints a code.
     - make demo runs the model's block runs at tt and prints the model's SNDR with its spectrum.
     - make demo, timed in the README.
   * - FC-9
     - major
     - The sampler's 16-sample record at 31/64 of the sample rate hid its third harmonic.
     - 32 samples at 15/32 of the sample rate, with a known-answer test that plants a harmonic in
       both phases.
     - sampler_sndr row. tests/test_sampler.py.
   * - FC-10
     - minor
     - At a power-down entry during tracking, cal_switch closed while the bootstrapped switches still
       conducted.
     - clock_gate delays the hold path's samp to match the switches' turn-off.
     - powerdown and stress benches, each with an entry during tracking.
   * - FC-11
     - minor
     - The trim was measured only at 0.6 V, while the comparator converts about 11 mV lower.
     - The trim bench also measures the residual at 0.589 V and 0.611 V common mode.
     - trim_residual_conversion_cm row at every corner.
