Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below comes with its failing case, the fix that the design
carries, and the test or run that covers it. A second set of cases (D1, D2) was raised later from a reading
of the plan and the specification.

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
       the cell's read stack.
     - ``se_codes`` bench (split at every code); the macro bench prints the first passing codes
       (``cal_first_a``, ``cal_first_b``), which must be above 0
   * - R4
     - With se low during a write, the isolation devices are open and dout follows the bitline that the write
       driver holds at 0 V.
     - medium
     - The isolation is open only in the high phase of a read, until se fires (see D2).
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
     - controller bench, not built yet (``signoff/pending``)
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
   * - D1
     - A die calibrated hot at high supply holds its code while it cools to -40 C at 1.6 V. The untracked
       spread between the sense and word-line paths then has only the two guard codes to absorb it.
     - high
     - Not built yet. The rule for ``se_delay`` is that one code must be worth about the same split at every
       corner, so a held code keeps at least 60 mV over supply and temperature drift.
     - runs that read at one extreme with the code calibrated at the other, listed in ``signoff/pending``
   * - D2
     - With iso = se or wen, the isolation opens at the falling edge after a write while the written bitline is
       still at 0 V, and it closes only after the write driver has turned on, so dout can take the written bit.
     - medium
     - ``phase_gen`` makes iso = NOT(clk and cs and not we), and the sense amplifier cuts its own path at its
       local enable. The isolation never opens in a write cycle or in precharge, and the sense amplifier
       precharges its own nodes.
     - sequencer hold check after every write, counted in ``read_errors`` at every corner
