Design review of the Pyras plan
===============================

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and
the plan and worked concrete cases through it. A second review of the plan added three cases
(rows 12 to 14). The first converter on transistors was then reviewed from its waveforms and by
hand, which gave rows 15 to 21, the drawn integrator and the SOA run gave rows 22 to 24, and the
mismatch run gave row 25. The drawn converter was then converted at inputs that no bench uses and
its waveforms read, and the plan's calibration and model sections were worked through step by step,
which gave rows 26 to 32. Rows 33 and 34 came from the sign-off runs and the crossings, and rows
35 and 36 from the calibration-steps and SOA runs on the drivers of commit 85927f4. Each row gives the failing case as it stood in the plan, the fix taken into the
design, and the bench or test that covers it now. Where the part that carries a fix is not built
yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A loop capacitor C_E of 4 units switched from VCM steps the residue by 2 coarse LSB, while the
       output sum weighs each loop bit as 4. The two test inputs then read 64 and 192 LSB high, and
       zero lies 128 LSB off their line.
     - serious
     - C_E is 8 units on the LSB side, switched from VCM, so one loop bit is 4 coarse LSB.
     - ``convert`` (``zero_error_lsb``, ``code_error_pct``) and the sequencer testbench, whose output
       sums are checked against an ideal core to 1 LSB.
   * - 2
     - With the coarse thresholds on the DAC levels, zero input sits exactly on the MSB threshold,
       so noise picks D_c = 127 or 128, and supply ripple can tip it.
     - serious
     - The termination unit is at VCM during the SAR steps and at the shifted level during
       integration, so every coarse threshold lies half a coarse LSB (4.7 mV at 1.2 V) from the level
       that the integration subtracts. E_1 is forced to +1.
     - ``convert`` at zero input, ``supply_ripple``, and the sequencer testbench at inputs of half a
       coarse LSB either side of zero.
   * - 3
     - At 60 dB of OTA gain the integrator leaks about 1 % of V_o each cycle, which leaves a pattern
       of 6 LSB peak to peak that calibration cannot remove.
     - moderate
     - The OTA is designed for 70 dB over its whole output swing at ss_cold. The model will carry the
       leak with the gain from the block runs.
     - ``ota_ac`` (``dc_gain_db``) and the ``model`` bench, whose SNDR carries the leak with the
       gain of its block run.
   * - 4
     - Capacitor mismatch alone gives 12 to 18 LSB rms of zero-input error with design weights, so a
       third of mismatch samples would miss row 1.
     - serious
     - Row 1 is held on nominal capacitors at every corner. Mismatch is the calibration's job and is
       judged in the model over mismatch samples.
     - ``convert`` on nominal capacitors, and the ``model`` rows over 8 mismatch samples at each
       corner. Transistor conversions with calibrated weights on an array with planted unit errors
       (``make calibrate``) are built and have not run to the end.
   * - 5
     - The plan never checked DRC, LVS or the extracted netlist of the drawn integrator.
     - serious
     - The drawn integrator gets its layout key and a configuration of kind analog with gain, phase
       margin and start-up on the integrator alone.
     - Pending until the integrator is drawn.
   * - 6
     - A supply rejection computed from a whole-code shift reads 58.3 dB for 1 LSB and is undefined
       for no shift, so 60 dB can never be shown.
     - moderate
     - ``psrr_db`` uses the unquantized residue, 32 times the sum of the loop bits plus V_o at the end
       of integration in LSB.
     - ``supply_ripple`` (``psrr_db``) and its unit tests.
   * - 7
     - A 1 µm² comparator pair has 5.5 mV of offset at 1σ, which alone takes 2.2 coarse LSB of the
       loop's range at 1.08 V.
     - serious
     - One tolerance budget inside ±4 coarse LSB, comparator input devices of at least 4 µm², and a
       slew limit of 0.35 V/ms in the datasheet.
     - ``comparator_decide`` over 8 mismatch samples at ss_cold, and ``make slew`` (a ramp at the
       slew limit of 0.25 V/ms on two mismatch seeds, recorded in doc/results).
   * - 8
     - A stuck converter reads 65535 three times, so zero error, agreement and code shift all read 0.
     - serious
     - The main-function rows use ``code_error_pct`` (at most 1 %). The converter benches print no
       figure when READY is missing, a code is clamped, or the zero code lies outside 32768 ± 655.
     - ``convert`` and ``supply_ripple`` refusals, and their unit tests.
   * - 9
     - The bootstrap's boosted node reaches VIN + VDD = 2.6 V at ff_hot, beyond the kit's 1.6 V
       limit across the discharge device.
     - moderate
     - Cascoded discharge path. Oxide stays at VDD under inversion and no terminal pair exceeds
       1.6 V.
     - ``make soa`` (every MOS terminal pair of two ff_hot conversions with SWSOA = 1, read at the
       accepted time points, recorded in doc/results).
   * - 10
     - When the LSB side sampled the input, its floating node followed the bottom plates to
       -0.35 V and the reset switch dumped charge into one cycle.
     - serious
     - Only the MSB side samples the input. The LSB side and C_E sample VCM, and the LSB node is
       reset with the top plates.
     - ``convert`` prints the LSB nodes' extremes.
   * - 11
     - A transistor conversion with delay chains in the drivers takes 12 to 20 minutes, which puts
       three conversions past the sign-off time.
     - serious
     - Conversions run side by side, one ngspice process each. Non-overlap comes from one RC stage.
     - ``convert`` and ``supply_ripple`` print their run times. The README records the first one.
   * - 12
     - The OTA offset adds to every calibration measurement, and since each weight is measured
       against the sum of the lower ones, the error compounds to about 17 % on every weight.
     - serious
     - The calibration must exchange the φ1 and φ2 code sets in two of its four conversions and
       store half the difference, and the model must carry the OTA offset.
     - The sequencer's calibration, its testbench (an uneven ideal core with a 4.22 mV OTA offset),
       the logic bench on the model with mismatch and a 3σ OTA offset, and ``make calibration-steps``
       (the offset that the exchanged pairs show).
   * - 13
     - Measuring C_E with the loop open for 32 cycles also integrates the OTA offset, which at 3σ
       drives V_o past its swing.
     - moderate
     - The C_E measurement must integrate for 8 cycles, scale the result, and exchange the sets.
     - The sequencer (C_E integrated over cycles 34 to 41, sets exchanged) and ``make
       calibration-steps`` on transistors.
   * - 14
     - The summing nodes settle near VCM minus the input common-mode error, so a sensor common
       mode of 0.64 V at ss_cold starves the OTA's tail.
     - serious
     - The input common mode is specified as VCM ± 0.1 V, with each input inside the rails. The OTA
       keeps at least 68 dB with its summing nodes anywhere from VCM − 0.237 V to VCM + 0.43 V at
       ss_cold, which covers a sensor common-mode error from −0.47 V to +0.26 V.
     - ``input_common_mode``, a row of the project's own configuration: zero input converted at
       VCM − 0.1 V, VCM and VCM + 0.1 V side by side at ss_cold, code shift at most 16 LSB.
   * - 15
     - At -0.45 FS, tt, the bit-2 trial of the coarse SAR sat at +4.3 mV of top-plate difference.
       The SAR comparator's kick moved the top plates by -14 and -25 mV within 0.4 ns, the
       comparator kept the wrong sign, and coarse codes came out up to 2 LSB low. The bottom plates
       hang on reference switches whose resistance differed between the P and N sides, so the
       common-mode kick turned differential.
     - serious
     - The MSB side's reference PMOS matches its NMOS in on-resistance, so both top plates see the
       same switch network and the kick stays common mode. The SAR comparator evaluates only for
       the first 25 to 30 ns of phase 2, because in its decided state its gate current drained the
       high top plate by two coarse LSB at ff_hot. The coarse code is held against the ideal code
       of each test input.
     - ``sar_kick`` (differential kick at three corners) and ``convert`` (``coarse_error_lsb``, the
       project's row ``coarse_step``, at most 1 coarse LSB at every corner).
   * - 16
     - The residue sat at +1 coarse LSB at zero input and reached 1.8 at -0.45 FS, and with G = 8 the
       integrator output at the loop's own limit (4 coarse LSB) needed 0.6 V at tt, past the 0.48 V
       over which the OTA keeps 66 dB. Offsets or a moving input would overload the integrator.
     - serious
     - The termination units move towards the reference of a set bit during integration, so the
       level subtracted lies half a coarse LSB above the SAR threshold and the residue is centred.
       C_F is three units a side (G = 16/3), the fine code weighs 1.5 LSB, the output sum is kept in
       quarter LSB and rounded once, and the datasheet's slew limit is 0.25 V/ms.
     - ``convert`` (``vo_peak_v``, the project's row ``integrator_swing``, at most 0.48 V at every
       corner), the sequencer testbench (ideal core with G = 16/3 and the centred level), and the
       recorded ``make mismatch`` and ``make slew`` runs.
   * - 17
     - Converter conversions stopped with 'timestep too small' a few ns after a clock edge and ran
       again with another solver setting, which cost up to twice the run time.
     - moderate
     - Not removed after six recorded attempts (cshunt of 0.1 fF and of 1 fF on every node, ideal
       resistors in the delay line as a diagnosis, reltol 1e-4, 1 fF on the kit resistors' thermal
       nodes, a 10 pA current tolerance), each of which moved or removed a stop on some decks but not
       on all. A stop in the SAR comparator's decision window went with its output wiring (row 25).
       The mechanism is now known: ngspice retries a failed step from the iterate on which it failed,
       and the kit's PSP models have no voltage limiting, so a diverged first try never recovers. In
       attempt 7 a stopped conversion runs again from zero with the same setting and a comb of
       breakpoints around the stop, which costs the run up to the stop rather than a whole run at a
       slower setting, and the benches print the runs that each conversion needed.
     - ``convert``, ``supply_ripple`` and ``input_common_mode`` (``runs_NAME``,
       ``conversions_rerun``); the README gives the count of the sign-off run (6 of 18 needed a
       second run, one of them six runs).
   * - 18
     - A calibrated sum that weighs each loop bit by w_E/2 reads -0.45 FS 3 % off, because C_E is
       measured against bit 3 and w_E is about 2048 LSB.
     - serious
     - Each loop bit must weigh w_E/64, with the sum in quarter LSB and rounded once.
     - The sequencer testbench's hand-worked calibrated sums and the logic bench. The design sum is
       also checked against hand-worked vectors in the unit tests of the measurement code.
   * - 19
     - A model without the bridge error cannot agree with the transistors within 8 LSB, because the
       bridge is the main part of the zero error on nominal capacitors.
     - serious
     - The model must take the LSB-side unit weight, C_E and G from a block run at its corner and
       run noiseless for the agreement.
     - ``convert`` (``agreement_lsb`` at every corner) on the ``model`` bench's block runs.
   * - 20
     - With the residue centred, zero input lands on a loop tie, and the leak makes the two outcomes
       differ by about 3 LSB at 70 dB of OTA gain.
     - moderate
     - The accuracy budget carries 3 LSB for the tie. The model must carry the leak with the gain of
       the block run.
     - ``convert`` (``zero_error_lsb`` and ``agreement_lsb``); the model carries the leak.
   * - 21
     - The start-up bench ramped the supply slowly, which starts the bias by itself, so a dead
       start-up circuit still read 1.00 at every corner.
     - serious
     - The bench also starts from the zero-current state (initial conditions on the bias nets) and
       prints the ratio against a forced start for both starts.
     - ``startup`` (row ``bias_startup`` and, on the drawn integrator, ``integrator_bias_startup``)
       and the planted fault that ties the start-up pull-down's gate to VSS.
   * - 22
     - With the integrator simulated as drawn, zero input read 32730, 32770 and 32813 at VCM − 0.1 V,
       VCM and VCM + 0.1 V of input common mode at ss_cold (43 LSB against 16), and the supply
       rejection fell to 46 to 48 dB. The summing-node and top-plate wiring was not mirrored (sumn
       carried 16 fF more than sump, 12 fF of it to vbp), so a common-mode step of the summing nodes
       became a differential charge each cycle.
     - serious
     - The summing nodes, the top plates and their paths to the pair, the switches and C_F are drawn
       as mirror images between VSS shields. sump and sumn now carry 32.9 fF each.
     - ``input_common_mode`` (the project's row, 0 LSB on the bench alone) and ``supply_ripple``.
   * - 23
     - At ff_hot the drivers' bit NAND3 gates had a stack node cut off when the data bit was low, and
       MID5 falling on the middle NMOS pushed it to −0.318 V under a high output (1.637 V across the
       output NMOS). The N-side MSB plates floated above the supply at the first input sampling.
     - serious
     - MID5 and MID5B drive the device at the rail, ELOB is a NAND3 with INT at the output, and the
       top-plate reset is twice as wide.
     - ``make soa`` (every MOS terminal pair at the accepted points, recorded in doc/results).
   * - 24
     - From the second conversion on, the top-plate reset closed together with the input switches and
       snapped TOPN back by 0.44 V while the N-side plates of bits 6 to 4 floated, which took them to
       1.80 V at ff_hot. The SAR register's return to 0x80 from 0x70 to 0x7F, which zero input passes
       through, still takes the N-side bit 7 plate to 1.78 V in short decks of the core.
     - serious
     - The top-plate reset closes on an early tap of the delay line while the DAC drives every
       plate, the DAC window opens on the middle tap and the input switches close on a new late tap.
       The return to 0x80 is not fixed after three attempts.
     - ``make soa``, now through the second conversion (1.545 V worst); the return to 0x80 stands in
       ``signoff/pending``.
   * - 25
     - Under mismatch seed 4 at tt the zero input left the coarse SAR as 111 instead of 127 and V_o
       saturated at 1.17 V. The comparator's output pair had only device capacitance, and at the
       clock edge on which the sequencer reads it, the solver settled it in its other state in one
       step while the comparator was in reset.
     - serious
     - Each comparator output carries 2 fF for its wire and the input it drives.
     - ``make mismatch`` (coarse error at most 1 coarse LSB and peak V_o at most 0.226 V on all four
       seeds, recorded in doc/results).
   * - 26
     - A calibration conversion could not run on the converter. With SAMPIN low the top-plate reset
       stayed open in φ1, so nothing was integrated; C_E and the termination unit went back to VCM
       in every φ1; the termination unit reached VREFP only on the P side and VREFN only on the N
       side.
     - serious
     - A calibration control bus (CAL, T, ECAL) in the sequencer, ``adc_core``, the drivers and the
       model. With CAL and INT high the top plates are reset in φ1, the drivers hold the bus levels
       in transmission-gate latches from each clock edge to the middle tap (kit latch cells cost a
       quarter of a conversion's run time and stopped the solver where they opened together), so a
       level set on either edge reaches its plate only once the top plates are held or released,
       and the termination unit reaches both
       references on both sides. A first cut turned the plates off around each edge instead; their
       switches' charge then went into the top-plate reset at the falling edge and read δ_7 213 LSB
       off on transistors, and the floating plates followed the top plates to 1.84 V.
     - ``drivers_check`` (calibration margins around both edges), ``make calibration-steps``
       (six calibration conversions on transistors, recorded in doc/results), the logic bench.
   * - 27
     - Reset in every φ1 like a conversion, the LSB node of a bit-7 calibration rises to 1.54 V in
       φ2 at tt (1.69 V at ff_hot), and the forward-biased reset junction leaks a charge that the
       exchanged sets do not cancel.
     - serious
     - The LSB node has its own reset, on SAMPIN or SAMPVO only. A calibration conversion resets it
       once, in cycles 0 and 1 through SAMPVO with every LSB-side plate on VCM, and it floats
       afterwards.
     - ``make calibration-steps`` and the logic bench print the LSB node's extremes; the node now
       stays off the rails but for the bit-7 exchange (row 35). ``make soa`` runs a bit-7
       calibration conversion at ff_hot (row 36).
   * - 28
     - Weights of a calibration on transistors compared with the kit's area change of the planted
       units alone would miss a bridge error of 0.1 % by 4 to 33 LSB.
     - moderate
     - The expected weights come from a cdac block run of the same netlist.
     - ``make calibration-steps`` (δ against ``benches/cdac_weights.sp``). ``make calibrate`` with
       planted unit errors is built and has not run to the end.
   * - 29
     - Scaling the open-loop C_E reading by 4 and then using w_E = w_3 + 4·δ_E gives each loop bit
       0.23 LSB too much for a 2σ C_E error, a sawtooth of 1.9 LSB at every coarse code.
     - moderate
     - The C_E reading is 4·1.5·(D_f − 127) with ΣE unused, and w_E = w_3 + δ_E.
     - The sequencer testbench (a hand-worked sum with a known C_E error, and a calibration of an
       uneven ideal core).
   * - 30
     - The 18 transistor conversions of CI take about 30 minutes on 8 cores by themselves, the whole
       of the specification's 30-minute aim, before the model's 24 samples.
     - moderate
     - The aim is recorded as missed. CI is held under 45 minutes and a model run, block runs
       included, under 2 minutes.
     - The CI log; the README gives each bench's wall time.
   * - 31
     - At +1/512 FS, tt, the register returned to 0x80 2.4 ns after CLK rose at the start of cycle
       43, while the top-plate reset closed only 4 ns after it. TOPN jumped to 1.19 V and the N-side
       bit-7 bottom plate to 1.66 V. Every coarse code from 0x70 to 0x7F does this, which is where
       a bridge or thermocouple sits, and ``make soa`` converted only −0.45 FS.
     - serious
     - The code returns to 0x80 on the falling edge of cycles 0 and 42, while the top plates are
       held and the DAC is off, so no bottom plate moves while the top plates float.
     - ``make soa`` now converts zero input as well as −0.45 FS at ff_hot.
   * - 32
     - At +0.45 FS, ss_cold, the VO switches joined the MSB-side bottom plates, still on the coarse
       levels (15 units net), to the integrator output. V_o jumped to +0.65 V and had not settled
       when the switches opened, so the code read 6 LSB above its unquantized residue.
     - moderate
     - First the same change as row 31, so that the plates sit on 0x80 when the VO switches close.
       The clean-clone run of commit c105122 still read +0.45 FS at ss_cold 7.6 LSB high (62262
       against 62254.39), and its waveforms showed why: the first VO phase still met the coarse
       levels, and one phase after a one-unit dump (0.17 V) left V_o 30 mV short at ss_cold. V_o
       sampling now takes cycles 42 to 45: cycle 42 resets the top plates with the VO switches open
       and returns the code to 0x80, and from cycle 43 the VO switches close in every phase 1 while
       the drivers keep the DAC off between the phases, so the plates keep the V_o that they reached
       and each phase closes the gap about five times again. A run at ss_cold with saved
       waveforms left the plates 0.6 mV from V_o at the sample (``doc/notes/converter-fine-transfer-ss-cold.md``).
     - ``convert``, ``supply_ripple`` and ``input_common_mode`` print ``fine_transfer_error_lsb``,
       held at 1.5 LSB or less at every corner (row ``fine_transfer`` of the project's own).
   * - 33
     - The calibration bus latches, built from the kit's latch cells, took the converter from 468 to
       860 MOS devices, and a tt conversion from about 900 to about 2,000 s of one core. About half
       of the conversions of a whole run then stopped with 'timestep too small' where a delay-line
       tap switched and started again from zero. Neither clean-clone run on that circuit landed its
       conversions within an hour, and CI met its two-hour limit.
     - serious
     - The latches are transmission gates (672 devices, 24 % less run time). The stops remain, and
       their cause is now known: ngspice retries a step from the iterate on which it failed, and the
       kit's PSP models have no voltage limiting, so a diverged first try never recovers. A stopped
       conversion now runs again from zero with a comb of breakpoints around the stop, which costs
       the run up to the stop instead of a whole run at a slower setting, and the deck uses KLU
       (11 % faster). Open: CI stays above its 45 minutes, because the eighteen conversions alone
       need about five hours of one core.
     - The drivers check at three corners; the CI log; ``doc/notes/converter-solver-stops.md``.
   * - 34
     - At the specification's crossings the OTA keeps 56.0 dB over ±0.24 V a side at ff, 85 °C and
       1.08 V (its cascodes have about 0.1 V left), and the SAR kick reads 1.034 mV at fs, 27 °C.
     - moderate
     - Listed, not mended: the OTA fix lies in the drawn integrator's cascode-bias resistors, and a
       larger MSB-side reference PMOS took fs to 0.68 mV but ff_hot past 1 mV.
     - ``make crossed-corners`` (``doc/results/crossed-corners.md``).
   * - 35
     - In bit 7's calibration conversions every LSB-side plate flips at each exchange, so the floating
       LSB node swings 0.92 V between the phases (0.047 to 1.151 V settled at tt) and overshoots to
       0.027 and 1.239 V for a few nanoseconds after each edge, past the LSB-node rows of
       ``make calibration-steps`` (0.639 V from VCM against 0.56 V, 39 mV past the supply).
     - moderate
     - Not mended. δ_7 read −0.75 LSB against −0.09 LSB from the block run, one quantum of the
       reading, so no lost charge shows yet. The node must be held or reset in bit 7's exchange
       (``doc/notes/calibration-lsb-node-headroom.md``); the row stands in ``signoff/pending``.
     - ``make calibration-steps`` (``doc/results/calibration-steps.md``).
   * - 36
     - At ff_hot the C_E plates leave their references about 4 ns after a rising edge of integration
       and drift apart until their VCM switches close, to 1.72 and −0.34 V for about 0.1 ns each
       time, 1.727 V across the N-side VCM switch. The bit-7 calibration conversion overshoots stack
       nodes of the drivers' gates to 1.688 V.
     - serious
     - Partly mended. The VCM switches of C_E and the termination unit now close with the top-plate
       reset, and the C_E plates of a conversion stay within −0.024 and 1.334 V. The E gate's PMOS
       stack, which floated as INT fell and reached 1.683 V, now has MIDE at VDDD. The conversions
       still pass 1.6 V by a few millivolts on N-side bit plates, and the bit-7 calibration
       conversion's stacks reach 1.642 V (``doc/notes/converter-ce-plate-ff-hot.md``); the row
       stands in ``signoff/pending``.
     - ``make soa`` on commits c3ed843 and f8a3c53 (``doc/results/soa.md`` holds the second, 822 points on 23
       devices past 1.6 V on f8a3c53), and scratch cuts of zero input before and after each change.
