=====================
OLAN-doubler review
=====================

1 Findings
==========

The plan of the converter was reviewed before any circuit was drawn, by
working concrete cases through it at the worst corners. Each finding below
carries its failing case, its severity, the fix that the first circuit
already holds, and the test or run that shows the fix. A run marked "not yet
run" belongs to later work and stands in ``signoff/pending``.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - OTA1 in S/H hold has a feedback factor of 0.82 to 0.85, against 0.45
       for OTA2 in P4, with a similar load; sized for P4, it gives 55 to 57
       degrees of phase margin in hold.
     - high
     - The S/H hold network is the sizing case; the output stage carries
       about 1.5 times the current.
     - ``ota_loop`` with OTA1 in hold, Cs and both comparators attached, at
       every corner
   * - R2
     - At ss_cold and 1.62 V plain CMFB pairs are linear to about 0.25 V per
       side; near full scale both steer fully, the CM loop gain collapses and
       the output common mode drifts.
     - high
     - The CMFB pairs are degenerated or attenuated so they stay linear over
       0.45 to 1.35 V per side.
     - ``ota_loop`` CM loop gain with the outputs at plus and minus 0.4 V per
       side; ``mx2_gain`` with an input of 0.95 Vref
   * - R3
     - A residue near full scale reaches 0.4 V per side; a clip 10 mV short
       loses the top six codes and an input of 0.85 V converts to 1017.
     - high
     - Swing budget of 0.45 to 1.35 V per side at 1.62 V with A0 held there.
     - ``converter`` beyond full scale (own row); ``model`` ramp 22 LSB
       beyond both end codes, with the missing-codes row
   * - R4
     - At ss_cold and 1.62 V standard devices do not conduct at 0.9 V; with
       body effect an lvt PMOS keeps about 0.1 V of overdrive.
     - high
     - Signal switches are lvt transmission gates sized at ss_cold and
       1.62 V; summing-node and VREFN switches NMOS, VREFP switch lvt PMOS,
       comparator pairs lvt NMOS.
     - ``switch_ron`` at ss_cold; ``mx2_gain`` at ss_cold
   * - R5
     - Enables launched on a CLK edge race the phase edges, so SH_FB can
       pulse open as LATCH fires and a late CF_X can reset Cf at ff.
     - high
     - phi1 enables launch on the falling edge, phi2 enables on the rising
       edge, and each passes a latch transparent only in the other phase.
     - ``converter`` at ff_hot with the controller delay at 0.1 and 10 ns,
       and ``phasegen`` counting switch-line pulses shorter than a phase
       with the enables 0.1 and 10 ns after their edge (own rows)
   * - R6
     - The frame counted a latency of 19 clocks and sampled d(10) on the edge
       that updated CODE.
     - low
     - d(10) is taken at the rising edge of clock 63; CODE and VALID update
       at clock 0, 20 clocks after the sampling instant.
     - controller bench, not yet run; ``converter`` reads CODE after VALID
   * - R7
     - With a fixed bias, temperature, slewing and reset recovery leave only
       8 to 9 time constants at ss, 125 C and 1.62 V.
     - high
     - 60 MHz unity gain at typical, 45 MHz at ss and 125 C; RST shorts the
       first-stage outputs; slewing and recovery budgeted.
     - ``mx2_gain`` at ss, 125 C, 1.62 V and with twice the phase length,
       in ``make crossings``
   * - R8
     - The summing node has no DC path but an off switch, so a loop break
       shows no plateau and reads about 72 dB at ff_hot on a sound stage.
     - medium
     - DC loop gain is A0 from a bench DC servo times the network feedback
       factor at 1 MHz; the loop break gives the phase margins only.
     - ``ota_loop``
   * - R9
     - A CI run took 40 to 50 minutes, each converter run lasting 17 us.
     - medium
     - The controller starts at clock 40 after reset; both ``mx2_gain``
       input pairs of a region share one transient; CPU time is recorded.
     - the CI run, with CPU time per bench in the README
   * - R10
     - A SEL step during P4 shares 1.5 pF of pad at 0 V with Y2 and drops the
       residue by about 40 %.
     - medium
     - SEL is registered and applied only in acquisition, and not in clock
       62, whose phi1 still holds the tenth decision; the deselected bus
       stays tied to VSSA.
     - ``converter`` with SEL stepped in the first and last P4 and in the
       tenth decision (own row)
   * - R11
     - VDDA ramping from 0 V with VREFP and VIN already applied forward
       biases the p+ drains of the PMOS switches into their wells.
     - medium
     - No input, reference or clock pin rises above VDDA + 0.3 V; the
       benches ramp every pin with VDDA.
     - ``converter`` peak current into VREFP and VINP during the ramp
   * - R12
     - An upper threshold more than Vref/8 high in the ninth decision costs
       1 LSB, since the final mapping reads only the lower threshold of the
       tenth decision.
     - medium
     - The tolerance is stated as 100 mV, 60 mV beyond the 40 mV limit.
       With the loop reversed the harmful direction is a threshold moved
       toward zero, and the tolerance is the same.
     - ``make r12``, the model threshold sweep in both directions: first
       code error at 110 mV below Vref/4, none up to 150 mV above

2 Second reading of the plan
============================

A later reading of the plan and the specification, without simulation, gave
two more cases. Both held for the plan and were fixed as below.

.. list-table:: Second-reading findings
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - Nothing loaded the test-bus pins. A pin drives routing, a pad, its
       protection and a probe, about 10 pF, and with the residue selected
       OTA2 would slew into it and its output pole would fall, so the codes
       would go wrong exactly while the residue is watched.
     - high
     - The bus is specified for 10 pF per pin and isolated from the
       residue so that selecting it changes no code.
     - ``mx2_gain`` runs with the residue selected into 10 pF per pin;
       ``ota_loop`` with the bus selected; one ``converter`` case with
       SEL = 01 through the conversion (own row)
   * - R14
     - The doubling pairs stopped short of the swing ends, so a gain that
       collapses at plus and minus 0.4 V per side would pass the gain row
       while the linearity fails.
     - high
     - The pairs sit at the edges of each d region, with the d = +1 and
       d = -1 residues within 10 mV of plus and minus Vref, and ``ota_loop``
       keeps the lowest A0 over that swing.
     - ``mx2_gain`` and ``ota_loop`` at every corner

3 Review of the first landing
=============================

The landed netlists, benches and logs were read again, and the converter
was run at inputs near both ends of the range and beyond them. Every one of
those inputs converted correctly; the findings below are in the benches,
the OTA and the CI cost.

.. list-table:: First-landing findings
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Finding
     - Severity
     - Repair
     - Test or run
   * - L1
     - A whole CI run cost 176 to 390 CPU-minutes, by machine, before the
       drawn stage and the model add runs; a 2-core machine has 120 minutes.
     - high
     - Each bench's tolerances matched to its figure: the converter reads a
       code at reltol 5e-3 with KLU, the comparator ramp is narrower, the
       phase generator runs at reltol 1e-3, and ``mx2_gain`` runs at reltol
       2e-4 with KLU and a 5 ns step where 1e-5 had run. The benches that
       hold the drawn stage simulate its extraction with the fingers of
       each transistor merged into one device. Side by side the four
       benches are 3.6 times cheaper a run, weighted by the old run counts.
     - side-by-side timing in the README; the CI run of fd80a03 with the
       drawn stage and the model took 104.6 CPU-minutes, that of 2757b3e
       100.4
   * - L2
     - ``ota_loop`` built its networks from its own copies of the switches
       and capacitors, which had drifted from the cells once, and
       ``ota_startup`` repeated them.
     - medium
     - Both benches instantiate the ``sha`` and ``mx2`` cells with their
       switch lines held at the levels of each phase and break the loop at a
       cell switch, so the extracted stage enters them too.
     - ``ota_loop``, ``ota_startup``
   * - L3
     - The OTA's output common mode moved about 13 mV sigma under mismatch.
     - high
     - The OTA's current sources and CMFB mirror were sized against
       mismatch, and the CMFB sense divider got larger capacitors; the spread
       fell to 4.3 to 5.0 mV sigma, still short of 4 mV, and 3 of 8 samples
       at ss_cold settle just outside the 10 mV band.
     - own rows ``ota_startup_mismatch`` and ``ota_cm_offset`` with 8
       samples at every corner (open at ss_cold)
   * - L4
     - The worst gain-error seed was 0.0404 % at ss_cold on the schematic.
     - high
     - The stage is drawn with the summing nodes and Cf top plates shielded;
       the bench gives each input two acquisition clocks as the converter
       does. The extracted stage reads about 0.02 % on nominal devices and
       up to 0.030 % with mismatch at ss_cold, so the 0.02 % target is
       missed by the wiring coupling while the limit holds.
     - ``mx2_gain`` on the extracted stage, 8 samples at every corner
   * - L5
     - OTA2 had no feedback in acquisition and in clock 62, so Y2 swung rail
       to rail each period.
     - medium
     - MX_RST also follows the early phi2 while the latched acquisition
       enable is set.
     - ``converter`` rows ``idle_residue_high`` and ``idle_residue_low``
   * - L6
     - The noise bench integrated the bottom-plate voltage against ground to
       20 GHz and left out the top-plate reset noise.
     - medium
     - Noise across each capacitor that freezes a sample, integrated to 1, 10
       and 100 GHz, plus the doubler's own terms in P1 to P4.
     - ``noise`` (stretch row)
   * - L7
     - ``phase_early_lead`` took the latest main-phase turn-off, so a main
       switch opening too early was hidden.
     - medium
     - The lead is taken from the earliest main turn-off, and each sampling
       switch is checked against its own early switch; the lead resistors
       grew from 32 to 36 um.
     - ``phasegen`` (own row), and the planted CF_X fault
   * - L8
     - ``ota_startup`` set its high start with .ic while VDDA was 0, so both
       starts began near ground.
     - medium
     - The high start is held by bench switches until the supply is up, and
       the bench fails when that state was not reached.
     - ``ota_startup``
   * - L9
     - ``select_step_codes`` stepped SEL only to 01.
     - low
     - Steps to 01, 10 and 11 at five instants, including the last allowed
       edge and clock 62. At the row's mid-scale input a step to 10 in clock
       62 does not change the code even without the exclusion, so that case
       is weak.
     - ``converter`` (own row)
   * - L10
     - The ramp currents into VREFP and VINP were printed but judged by no
       row.
     - low
     - Rows with a bound of 1 mA, far below what a forward-biased p+
       junction draws through the board resistance.
     - ``converter`` rows ``ramp_vrefp_current`` and ``ramp_vinp_current``
   * - L11
     - With mismatch the converter is offset by 6 to 22 LSB; both OTAs'
       offsets enter untouched.
     - high
     - The S/H and loop offsets are printed per sample and held by an own
       row to 4 LSB. Sizing halved the OTA's input offset, which is not
       enough; offset storage through level-shifting capacitors met the
       row in a trial on copies of the cells and is not built yet.
     - ``mx2_gain`` row ``input_offset`` (open)
   * - L12
     - The loop bench's DC servo could drive the summing nodes 1 V from
       VCMI, and with the merged-finger stage the operating point settled
       railed at ss_cold and did not end at ff_hot.
     - high
     - The servo swings 0.1 V at most, enough for any offset.
     - ``ota_loop`` at every corner in the CI run of fd80a03
   * - L13
     - The first model-moving fault broke the S/H so far that the model's
       ramp missed the end codes, so the row gave no value and the fault
       was not counted as caught.
     - medium
     - The planted fault is now the S/H's OTA on the VCMI tap, which keeps
       the converter converting and moves the residue agreement past 1 mV.
     - fault ``sha_ota_cm_tap`` in the CI run of fd80a03

4 Review of the second landing
==============================

A clean clone of the second landing passed CI. The whole converter was then
run with mismatch at mid-scale, and the netlists and benches were read
again. The findings below were repaired together with the loop reversal;
the other findings of that review (L15 to L21) are repairs of benches and
documents that follow.

.. list-table:: Second-landing findings
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Finding
     - Severity
     - Repair
     - Test or run
   * - L14
     - With mismatch the whole converter converted mid-scale 4 to 9 LSB high
       in 6 of 8 runs, and the project's offset row read up to 10 LSB, on a
       product sold as needing no trim.
     - high
     - The loop is reversed once: the S/H samples the first residue crossed
       (SH_LOOPX, one transmission gate on each side, of the SH_LOOP size) and
       the controller subtracts every decision after the first, so both
       OTAs' offsets reach the input as 2^-9 of their sum plus the
       difference between the S/H's input and loop paths.
     - own rows ``input_offset`` (``mx2_gain``, 8 samples at every corner)
       and ``mismatch_codes`` (whole converter, 4 samples at ss_cold and
       ff_hot); ``make drift``
   * - L22
     - The gain row's worst figure at ss_cold came from the first pair of
       the ``mx2_gain`` transient, taken before the stage had settled after
       the supply ramp; the figure could read too high or too low.
     - high
     - The summing nodes and Cf top plates floated until the clock started.
       The clock now starts after the ramp with the stage in acquisition,
       and the first input waits until the ladder taps and both output
       common modes are within 15 uV. The excess at ss_cold was the bench's,
       not the wiring's.
     - ``mx2_gain`` in two orders of its pairs, 8 samples at ss_cold (note
       on the first pair in doc/failures); ``make power-up``, the first
       code after power-up at ss_cold with 4 samples

5 Review of the offset cancellation plan
========================================

The amended plan, with offset storage on level-shifting capacitors, was
read against the cells and the earlier storage trial. Its findings made the
loop reversal the design and storage the fallback; storage is not built.

.. list-table:: Offset-cancellation findings
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - Storage through the reset lines keeps the OTA's first-stage short
       on, where the DC gain is 6 to 16, so the stored offset is wrong by
       about eight times the second stage's mismatch.
     - high
     - The loop reversal stores nothing, so the first-stage short stays
       with the plain reset and no storage network exists.
     - none, because no storage network is built; ``ota_loop`` keeps its
       networks of the plain reset
   * - R16
     - Storage in both stages adds the OTA noise sampled at the end of
       each storage phase, about 0.32 LSB at ff_hot before switch kT/C.
     - medium
     - The loop reversal adds no capacitor and no sampled term; the
       crossed path samples the same P4 noise as the straight one.
     - ``noise`` (stretch row), unchanged terms
   * - R17
     - A 12-bit mode in the same hardware needs about four times the
       capacitance and OTA current for kT/C at 4 MHz, about 6 mW.
     - medium
     - The 12-bit converter is a version with limits of its own, or runs
       from a slower clock.
     - none yet, because no 12-bit version is built
   * - R18
     - 2 pF shifters were claimed to settle at ss_cold, while the first
       storage trial lost 0.07 to 0.2 % of gain to settling there.
     - medium
     - No shifter is built. The crossed path uses switches of the straight
       path's size, so it settles alike.
     - ``mx2_gain`` prints the S/H offset of the crossed and the straight
       path for each sample

6 Repairs of the second review
==============================

The findings L15 to L21 of the second landing's review were repairs of
benches, the model and the documents. Each is listed below with its repair
and the run that shows it. Runs named "working tree" were made with
``signoff sim`` on the tree of 2026-12-23 before its commit. The CI run of
60cf277 is ``.ci/run`` in a fresh clone, the run that the README's tables
give; it ended SIGNOFF OPEN with only the pending own row
``ota_cm_offset`` failing, in 144.9 CPU-minutes. The CI run of 034e71e,
on the same benches, printed every row the same in 157.2 CPU-minutes, over
the budget of 150, and that of 29503c9 in 136.5; the margin stands open in
``signoff/pending``.

.. list-table:: Repairs of the second review
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Finding
     - Severity
     - Repair
     - Test or run
   * - L15
     - The converter runs at reltol 5e-3 with a free step, and its DC
       inputs, called code centres, sit 0.25 LSB below a code edge, so an
       exact-code row misses a disturbance under 1.17 mV downward.
     - high
     - At mid-scale the held input moved by 0.005 mV at tt and 0.117 mV at
       ss_cold, and the first residue by 0.204 mV and 0.017 mV (0.10 and
       0.01 mV at the input), against ``accurate = 1`` (reltol 1e-4, 2 ns
       step), so every move is under 0.08 LSB and the setting stays. The
       exact-code rows now run on ``converter_pair``, in which an
       undisturbed copy of the converter takes the same decisions, and own
       rows judge the held input and every residue to the ninth,
       input-referred, against the copy (at most 0.15 mV). The words are
       corrected in the controller bench; the locked limits file keeps
       "code centres" in the about text of ``dc_codes``, because only the
       shared lock can change it.
     - working tree: ``converter --corner tt`` and ``ss_cold`` at
       vin=0.013281 with ``--at accurate=0,1``; own rows
       ``controller_delay_shift``, ``select_step_shift`` and
       ``testbus_residue_shift`` in the CI run of 60cf277, at most
       0.0015, 0.051 and 0.0049 mV
   * - L16
     - The first hold moves the S/H summing node by about
       0.8 (VCMO - VIN_CM), OTA1's tail loses headroom at ss_cold for a
       low input common mode, and no range was stated.
     - medium
     - The datasheet states 0.8 to 1.0 V. The converter and ``mx2_gain``
       take the input common mode as a parameter, and at both ends at
       ss_cold the three DC inputs converted to their ideal codes, the gain
       error read 0.0132 and 0.0141 % and the input-referred offset at most
       0.0013 LSB, so no headroom repair was needed.
     - own rows ``input_cm_codes``, ``input_cm_gain`` and
       ``input_cm_offset`` at ss_cold in the CI run of 60cf277
   * - L19
     - The ramp-current rows could not see the hazard they name, because
       every pin ramped in proportion to VDDA.
     - low
     - A case with VREFP, VREFN, VINP and VINN each 0.3 V above VDDA until
       it reaches its level, judged on the magnitude of the pin current.
       At ff_hot VREFP drew at most 0.060 mA and VINP 0.017 mA, and the
       code was exact.
     - own rows ``ramp_lead_vrefp_current`` and ``ramp_lead_vinp_current``
       at ff_hot in the CI run of 60cf277
   * - L20
     - ``make convert`` ran every converter row at each input.
     - medium
     - ``make convert`` runs its own configuration with one row, so one
       conversion an input, and prints a table of corner, input, code,
       ideal code and error (``scripts/convert_table.py``, which fails on a
       run without those lines).
     - ``make convert`` in a fresh clone of commit e7cfb7b with an empty
       HOME: three codes, each its ideal code, in 52 s on 8 cores, set-up
       included; ``tests/test_convert_table.py``
   * - L17
     - ``feedback_sh``, ``feedback_mx2`` and ``phase_time`` were typed-in
       constants of the model, and the hold feedback factor is nearer 0.79
       than 0.85 with the enlarged input pair.
     - medium
     - A deck of the model's own (``model/feedback.sp``) gives the feedback
       factors of the S/H hold and of the doubler's P2 and P4 networks at
       the corner, from the summing nodes over the outputs at 1 MHz, and
       ``model/residue.sp`` gives the settled window of each phase from
       the switch lines. The model takes the smaller doubler factor and the
       shortest window. The model refuses time constants without a phase
       time or factors. ``make model-halved`` runs the model once with the
       phase time halved, outside CI.
     - working tree: ``model`` at tt, ss_cold and ff_hot gave hold
       factors of 0.777, 0.803 and 0.746, doubler factors of 0.422, 0.430
       and 0.411 and phase times of 117.9, 114.0 and 119.7 ns, with a
       residue error of 0.193, 0.302 and 0.144 mV. ``make model-halved``
       at tt (58.9 ns) moved the residue error from 0.193 to 0.233 mV, the
       INL from 0.350 to 0.391 LSB and the SNDR from 59.57 to 59.56 dB.
       The planted fault with the S/H's OTA on the VCMI tap still failed
       the agreement row at tt, ss_cold and ff_hot (1.17, 1.05 and
       1.38 mV), run on a patched copy
   * - L18
     - The phase generator's bench drove ``en_p13`` and ``en_p1`` low in
       acquisition, so MX_RST, CS_IN, CF_X and CF_CM went unchecked in 46
       of the 64 clocks.
     - medium
     - The enables follow the controller: ``en_p13`` high always and
       ``en_p1`` high in every phi1 but that of P3. The expected levels
       were derived again from the phase generator's gate equations, and
       the acquisition edges now count in the early-lead figure and in the
       MX_RST to CS_IN lead. The shortest lead at tt is now found at an
       acquisition edge: 2.278 ns (2.282 ns with the old enables). The
       planted fault with CF_X on the main phi2 still fails the early-lead
       row at tt, ss_cold and ff_hot.
     - ``phasegen`` at tt, ss_cold and ff_hot in the CI run of 60cf277
       (the four phase rows: non-overlap at least 3.30 ns, early lead at
       least 1.72 ns), and at the five crossings with ``signoff sim
       crossings/olan_doubler.toml phasegen`` (working tree)
   * - L21
     - The loop bench found no operating point at ss, -40 C, 1.62 V with
       passives low.
     - low
     - The bench's servos limited with a tanh of gain 5000, whose slope
       falls below 1e-12 of its slope at zero 3 mV off target, so a Newton
       step that lands there sees no loop. They now limit with
       x/(1+|x|): the same slope at zero and bound of 0.1 V, with a slope
       that falls off only as the inverse square. Every figure at tt,
       ss_cold and ff_hot was unchanged to the printed digits but the input
       offset, which moved by nanovolts.
     - ``signoff sim crossings/olan_doubler.toml ota_loop`` on the files
       of commit 2c0ae05: 97.1 dB of loop gain, 63.0 degrees of phase
       margin and 65.4 degrees of common-mode phase margin at that
       crossing, every other crossing also met (README, crossings)

7 The doubler's coupling at ff_hot
==================================

.. list-table:: Coupling repair of the drawn doubler
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Finding
     - Severity
     - Repair
     - Test or run
   * - C1
     - At ff_hot every pair of ``mx2_gain`` read 0.022 to 0.025 % on the
       extracted stage, above the design target of 0.02 %, from about
       3 fF between the summing nodes or the Cf top plates and nets that
       move with the residue.
     - medium
     - The summing-node switches MXA, MXB, MRA and MRB keep the metal 1
       of each source and drain stripe only at the end where its strap
       leaves, so the full-height stripes no longer face each other inside
       the switch: the same-side coupling fell from 1.007 to 0.817 fF.
       The devices, the area (97 548 um2) and the wiring capacitance
       (3 906 fF) are unchanged; DRC, LVS and the stage's own row pass
       (``signoff run signoff/mx2.toml`` in the CI run of 60cf277). One attempt was recorded
       (the note on the same-side coupling across CF_X at ff_hot), and it
       met the target.
     - CI run of 60cf277: 0.0125 to 0.0146 % at tt, 0.0125 to 0.0158 % at
       ss_cold and 0.0173 to 0.0195 % at ff_hot over 8 seeds each (0.0218
       to 0.0243 % at ff_hot in the CI run of 9dbdc65); the stage alone
       0.0194 % at ff_hot; the crossings 0.0124 to 0.0172 % (README,
       crossings). The pending row of the design target is removed.

7 Drive of the phase generator's pins
=====================================

The findings below came from driving the phase generator's pins from the
cells that the controller's constraints and its routed netlist place on
them.

.. list-table:: Pin-drive findings
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Finding
     - Severity
     - Repair
     - Test or run
   * - D1
     - The buffered clock's node clk was the CLK pin, so two inverters
       latched it and a clkbuf_4 could not clock ss_cold.
     - high
     - Inner node for the buffered clock; the benches clock CLK through a
       clkbuf_4.
     - Row ``phase_clock_cell``.
   * - D2
     - The enable latches' always-on keeper beat a clkdlybuf4s15_1 at
       ss_cold, so the latches kept their state.
     - high
     - A buffer inside the latch drives its gate; the benches drive
       the enables through the routed cells.
     - Row ``phase_enable_cells``.
