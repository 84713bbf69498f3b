Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below comes with its failing case, the fix that the design
carries, and the test or run that covers it. R1 to R10 came from the first round. R11 to R20 came from the
second, after the first cut had run at five corners and its waveforms had been read at the calibrated codes;
the sense path was then rebuilt as the second revision of the plan describes. R25 to R28 came with the error
model, the controller's own benches and its flow. R34, R38 and R40 are the third round's findings on CI's
cost; the third round's other rows come with the third revision of the sense path.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Back-to-back reads keep cs high, so a word line could rise before the new address settles, and the old
       row would discharge its bitline.
     - high
     - Input latches (kit dlxtn) are open while the clock is low, so address and data settle during
       precharge. wl_en rises only after the rising edge. Each calibration read of word 15 follows a read of
       word 0, which holds the inverse pattern.
     - macro and walk benches (consecutive accesses to complementary words); ``phase_gen`` bench
       (``pre_b_before_wl_ns``)
   * - R2
     - Figures taken over every read include the calibration reads at code 0, so the split row fails by
       construction.
     - high
     - ``benches/macro_post.py`` measures only inside the sequencer's read strobe. ``make cal`` lists the
       calibration reads apart.
     - macro bench; ``tests/test_macro_post.py``
   * - R3
     - A se path that starts after the word line gives hundreds of millivolts at code 0, so every corner passes
       at code 0 and the delay is fixed in effect.
     - high
     - ``se_delay`` starts from wl_en beside the final decode. Its programmable stage is starved by replicas of
       the cell's read stack (see R11 and R16 for the second revision).
     - ``se_codes`` bench (split at every code); the macro bench prints the first passing codes
       (``cal_first_a``, ``cal_first_b``), which must be above 0
   * - R4
     - With se low during a write, the isolation devices are open and dout follows the bitline that the write
       driver holds at 0 V.
     - medium
     - The isolation is closed whenever rd is low, so a write never opens it (see R19).
     - sequencer hold check, counted in ``read_errors`` at every corner
   * - R5
     - A run cut short, or a calibration that never ends, prints zero errors.
     - medium
     - The sequencer exports its compare count, and ``read_errors`` adds the compares missing from 512.
     - ``tests/test_sequencer.py``; macro and walk benches
   * - R6
     - A read that returns the value before it has no dout edge, so access time pairs edges wrongly or fails.
     - medium
     - The second read pass runs from word 15 down, so every read toggles every bit. Each read is timed in its
       own window, and a bit without an edge leaves ``access_ns`` unmeasured.
     - ``tests/test_macro_post.py``
   * - R7
     - An asynchronous reset just after the edge switches the port mux and clears the code inside an access.
     - medium
     - Only ready and cal_fail fall at once. The mux select and the code change on the next falling edge.
     - ``ctrl_bench``: reset 250 ps into a write after ready, and at a random moment in mid-calibration
   * - R8
     - A minimum pass gate gives read-SNM sigma of about 42 mV, so mean minus three sigma misses 80 mV.
     - medium
     - Pass gate longer than minimum and pull-down wider.
     - ``snm`` bench, 30 samples at five corners
   * - R9
     - Sense pairs sized for offset load the bitlines through the open isolation devices, which the split
       and energy budgets left out.
     - medium
     - Pairs sized by area, and the sense nodes counted in the bitline load.
     - ``sa_offset`` bench; ``read_energy`` row
   * - R10
     - A 106-cycle macro run on about 3,000 BSIM4 devices could exceed the 30-minute run limit.
     - high
     - Ten cycles were timed at ss_cold first, and the bench's time was cut by saving only the figures' nodes
       and KLU. A looser truncation tolerance (``xtrtol=7``) was tried and dropped: it stepped over a
       sense-amplifier decision (doc/failures.md). A whole run takes 24 to 29 minutes a corner, under the
       bench's 40-minute limit.
     - bench times in the README
   * - R11
     - The code set the width of a word-line glitch, not the sense moment. se rose before the far word line
       and dropped it, so the split went 0, 93 and 417 mV over two codes of 17 ps at tt.
     - high
     - No delay in the word-line path. The sense path starts from wl_en beside the final decode with a
       replica NAND, driver and lighter word-line load. The word line is dropped by ``sensed`` only after
       isolation has closed, so nothing races it.
     - ``code_zero_split``, ``code_step`` and ``code_step_largest`` rows (se_codes bench) at every corner;
       ``latch_follows_bitline`` row (macro bench)
   * - R12
     - Each sense amplifier buffered se through eight local nodes (160 ps to the cut and 230 ps to the footer at
       tt), plain gates that track neither the cell nor each other.
     - high
     - Two global lines from ``se_delay`` drive all 16 sense amplifiers: iso closes the isolation pairs at the
       sense moment and se fires the footers. No local enable logic is left.
     - ``split_at_sense`` and ``latch_follows_bitline`` rows at the far column; drift and column_mc rows
   * - R13
     - Read energy was 11.37 pJ at tt against the 6 pJ limit, with no budget per share and no way to measure one.
     - high
     - Energy budget by share; the core has three supply nets (vdd_col, vdd_timing, vdd_io), and the macro
       bench prints the energy of each. The local chains are gone and the starved stage's load is small.
     - ``read_energy`` row with ``read_energy_col_pj``, ``read_energy_timing_pj`` and ``read_energy_io_pj``;
       column_energy bench for the bitline and sense-amplifier shares
   * - R14
     - A die calibrated at 1.95 V and 125 C reads at 1.6 V and -40 C (and the reverse). On the first cut the
       code held at ff_hot gave no split at all at ss_cold.
     - high
     - The sense path's fixed part is a replica of the word-line path, and one code step is a nearly constant
       split, so the two guard codes cover the drift.
     - ``drift_errors`` and ``drift_split`` rows (drift bench, both ways) at every corner's process; the other
       diagonal in ``make crossings``
   * - R15
     - Mismatch and drift runs of the whole macro would add hours, and six macro runs hold about 16 GB.
     - high
     - Mismatch and drift run the far column with its timing path, never the macro. Extraction is capacitance
       only. At most six macro-class runs side by side.
     - bench times in the README; the CI run's time
   * - R16
     - A sense path that copies the word-line path and then adds stages closes isolation 45 ps or more after the
       far cell conducts, so code 0 passes and the held code is always 2.
     - high
     - The replica drives a lighter load, so it leads the far word line by the code-0 stage, the iso driver
       and line and about 25 ps. The starved node, ``sensed``, iso and se are released by rd only.
     - ``code_zero_split`` row; ``calibration_searches`` row (first passing code above 0)
   * - R17
     - The energy table sat below the circuit's own node capacitance (about 5.2 pJ before crowbar current).
     - high
     - Each share rebuilt from node capacitances; footers, isolation devices and precharge at the smallest
       that meet their timing at ss_cold; ``sensed`` drops the word line.
     - ``read_energy`` row and its printed parts
   * - R18
     - A PMOS isolation device stops conducting only when its gate is within |Vtp| of its bitline (about 41 %
       of vdd at ss_cold, over 80 % at ff_hot), so a footer one gate behind iso raced it, and a split taken at
       vdd/2 or on the bitlines overstated what the latch held.
     - high
     - se is fired by a detector at the far end of iso that switches above 90 % of vdd. The split figure is
       the latch's own, taken where se starts (10 % of vdd), and it must be at least 85 % of the bitline
       split where iso starts to rise.
     - ``split_at_sense`` and ``latch_follows_bitline`` rows (macro bench)
   * - R19
     - iso reopened at the falling edge of a write while the written bitline was near 0 V, and the latch node
       shared its charge with it, so dout could take the written bit.
     - medium
     - iso is high whenever rd is low and falls only when a read starts, after pre_b has risen.
     - sequencer hold check after every write, counted in ``read_errors``; phase_gen bench
   * - R20
     - CI time: six macro runs of 29 to 35 minutes with the extracted column and about 235 CPU-minutes of other
       benches put CI near 90 minutes.
     - medium
     - CI runs 10 column_mc samples at ss_cold and ff_hot; 30 at every corner is ``make mismatch``. Searches use
       short transients. Macro runs start from their .ic states without an operating point (``uic``).
     - bench times and CPU-minutes in the README
   * - R21
     - A replica row with a lighter load than a row's cannot lead the far word line by the sense chain's four
       gate delays while both start from wl_en: only a weaker row driver left room for it, and the far word
       line then rose in 130 to 320 ps, so the first codes saw almost no split.
     - high
     - The replica row and the starved stage start from wl_early, two gates from the clock. The rows' wl_en
       follows one inverter and a NOR later, plain gates like the sense chain, so the lead scales with it over
       supply and temperature. ``sensed`` enters that NOR directly, so the word line still falls one gate
       after the sense moment. This departs from the plan's rule of no delay in the word-line path.
     - ``code_zero_split`` row at every corner; se_codes timing figures ``replica_lead_ps`` and
       ``wl_after_iso_ps``
   * - R22
     - The isolation pair is a load on the iso line of every column. With 4 um pairs and a 28 um driver,
       se_delay drew 0.37 pJ more a read than with 2 um pairs and a 16 um driver (far-column bench, tt,
       2026-12-25), against a read energy limit of 6 pJ. With 2 um pairs the latch follows its bitline less
       closely at the cold corners.
     - high
     - 2 um pairs on a 16 um driver. In the macro the far-end iso edge takes 80 to 115 ps and the latch keeps
       following as the pair closes, so ``latch_follows_bitline`` reads 118 to 410 %. With the column
       bench's 25 ps edge the latch holds only 64 to 75 % of the bitline split, so a sharper iso edge would
       need a wider pair.
     - ``read_energy`` row; ``latch_follows_bitline`` row (macro bench); column_energy bench
   * - R23
     - The split grows slowly over the first codes after the far cell starts to conduct, because the far word
       line rises in about 80 ps at tt and iso closes in 85 to 115 ps at the far end. A code step small enough to
       stay under 60 mV in the straight part leaves the first passing code plus two below 60 mV, and a drift
       between the supply and temperature extremes moves the first passing code by one code on the schematic
       column and by up to three on the drawn column, more than the two codes of guard.
     - high
     - The code step is sized for the guard: the calibrated split and the split after a drift are the rows
       that protect a read. ``code_step_largest`` stays open. Steps of 30 to 60 mV from the first passing
       code need word-line and iso edges near 20 ps, which at these loads would take drivers several times
       wider, beyond the read energy limit.
     - ``split_at_sense``, ``drift_split`` and ``code_step_largest`` rows
   * - R24
     - With no mismatch a latch resolves a split of a few tenths of a millivolt correctly, and the far cell
       gives that much through a word line still below threshold. Calibration then passes at a code whose
       split is sub-threshold leakage, and two codes of guard on the slow start of the split end near 5 mV
       (macro, tt, drawn column).
     - high
     - A 0.5 um latch-side buffer gives the amplifier a built-in offset (6 to 16 mV in the schematic), which
       calibration absorbs because every column has it. In the drawn column the offset at ss_cold and sf_cold
       is 3 mV or less, and ``split_at_sense`` stays open there.
     - ``split_at_sense`` and ``calibration_searches`` rows (macro bench); ``make cal`` lists the calibration
       reads' splits
   * - R25
     - The starved stage's delay is not additive over the code's bits: at tt code 6 senses 16 ps and code 15
       50 ps later than the sum of their bits' single delays, the gate capacitors and the keeper making the
       delay grow faster than the load. A model with a linear delay law, or with bits added, puts the onset
       codes early and was 24 % off the transistors at tt.
     - medium
     - The model bench simulates the timing path at every code and the model takes each code's iso edge and
       se moment from it. The uneven delay also shapes the uneven code steps (``code_step`` rows).
     - model bench (``split_error_pct``); ``code_step`` and ``code_step_largest`` rows
   * - R26
     - With the core-side outputs due 2 ns before the rising edge the routed controller missed setup by
       0.12 ns at the slow corner. The core's input latches (0.7 ns from D to Q at the slow library corner)
       and predecoders (0.3 ns) must settle before ``wl_en``, about 0.5 ns after the edge, so 2 ns asked more
       than the core needs.
     - low
     - The SDC gives the core-side outputs 1.0 ns before the rising edge and 0.5 ns of hold after it, and the
       setup_hold bench measures the address's needs on transistors: setup -0.10 to -0.21 ns and hold 0.13
       to 0.27 ns over the five corners, inside those budgets.
     - ``controller_setup`` and ``controller_hold`` rows (ctrl_flow); setup_hold bench, five corners
   * - R27
     - Before the first falling clock edge after power-up the calibration engine's registers, which reset
       from the synchronised reset, hold no defined value, so the core may see a random access in the first
       cycle while ``rst_n`` is low.
     - low
     - None: the array holds no user data before calibration, which rewrites words 0 and 15, and ``ready``
       and ``cal_fail`` clear at once. The reset test counts unknown outputs from the first falling edge.
     - ``controller_reset`` row (ctrl_reset)
   * - R28
     - The model bench first compared the model with the transistors at six codes and met its row at every
       corner, while at sf_cold code 3, outside those six, the transistors give 39.4 mV against 28.4 mV. At the
       onset the latch split comes mostly from the isolation pair's charge as iso rises, which the model
       underestimates.
     - medium
     - The bench reads every code on transistors. The onset error is open (``model_split_agreement`` in
       ``signoff/pending``, doc/failures.md).
     - model bench, every code at five corners
   * - R34
     - CI could not land on a two-core machine: 321 to 393 CPU-minutes (46 to 56 minutes on eight cores), about
       160 to 200 minutes on two cores against CI's limit of 120, and two planted faults reran 5-minute benches
       at five corners.
     - high
     - A CPU budget of 200 minutes for the whole of CI, a line for each bench, and a CI run restricted to two
       cores that must end inside 100 minutes.
     - ``.ci/run`` on a clean clone of ba63435 with HOME empty under ``taskset -c 0,1`` (2026-12-26): 86.6
       minutes, 172.0 CPU-minutes (README, Simulation cost)
   * - R38
     - The budget did not add up against the benches' own times: column_mc at up to a minute a sample against
       its line, drift at 5 minutes against 2, the sense-path fault on a bench taken to be under a minute, about
       235 CPU-minutes in all.
     - high
     - Each line is set from its bench's measured time, and each bench's time at each corner is recorded beside
       its line. sa_offset, column_mc, drift, se_codes and the model bench were made cheaper without changing
       what they simulate, so the two faults' reruns got cheaper with them. The macro and walk runs still miss
       their line of 18 CPU-minutes by up to 2.4 minutes, and the other lines pay for it
       (``macro_run_time`` in ``signoff/pending``).
     - the bench table in the README (Simulation cost) from the same two-core CI run
   * - R40
     - The budget left benches out (phase_gen, the build, the benches that the third revision adds), and its
       times came from runs that oversubscribed the cores: a two-core CI run of a4b7391 took 114 minutes and
       226.7 CPU-minutes, six minutes inside the limit before any new bench.
     - high
     - Every part of CI, the build and installs included, has a line, and each is measured in the two-core CI
       run with two simulations on the two cores (the faults check, which overlaps four, by its wall time);
       the lines add up to 193 of the 200 CPU-minutes. Every figure of every row at
       every corner was compared before and after, and is unchanged within 1 mV, 5 ps and 1 %.
     - the two-core CI run of ba63435 against ``signoff run`` of a4b7391 (README, Simulation cost)
