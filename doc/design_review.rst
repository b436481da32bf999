Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked as a concrete failing case. The plan carries every fix, and the last
column names the test or run that covers the case. "Not built yet" means the covering test is still
on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Kvco of a regulated ring is 6 to 16 GHz/V at 4 GHz, two to four times the first plan's. The old filter
       then peaks 3.9 dB with a 39 MHz bandwidth at tt.
     - high
     - Filter sized from the measured Kvco: Icp 25 uA, R 2.6 kOhm, C1 85 pF, C2 1.4 pF.
     - The vco bench prints ``kvco_ghz_per_v`` at vmid. The model bench fits Kvco at the loop's own start point
       and prints ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db`` over N at every corner. The crossings are not run yet.
   * - DR-2
     - fc/fz falls with cscale·Kvco/μ, so the old loop peaks 1.76 dB at ff.
     - high
     - The zero sits near fc/9 in the resized loop.
     - Model bench ``peaking_db`` at ff over N = 10 to 16.
   * - DR-3
     - The band search counts at vmid, but the ss top band reached 4.0 GHz only at 0.55 V, so error 1 at ss with N = 16.
     - high
     - Bands reach 2.5 GHz less 3% and 4.0 GHz plus 3% at vmid at every corner; an end band that misses is recounted
       at the window edge; the neighbour check is clamped.
     - The vco bench prints ``fmin_vmid_ghz`` and ``fmax_vmid_ghz``, held by the project's rows ``range_low_vmid`` and
       ``range_high_vmid``. The logic bench runs cold starts at N = 10 to 16 with each corner's parameters, a band
       reachable only at the window edge (locks), a band out of reach (error 1) and swapped bands (neighbour check).
   * - DR-4
     - The lock detector sampled the FB count on the REF edge where FB locks, so windows read 31 or 33 and lock chatters.
     - high
     - Sample on the falling REF edge.
     - The logic bench (``benches/rtl.py``, ``tb/julep_tb.sv``) sweeps FB over ±20 ps with ±2 ps jitter for 64
       windows with no loss of lock, and one extra FB edge gives loss of lock and a relock. The fault
       ``lock_rising_edge`` moves the sampling to the rising edge, and the sweep case fails.
   * - DR-5
     - At ff the bottom band runs at VREG = 0.35 V and a single-ended VDD buffer does not trip, so ck_div stops.
     - high
     - The first buffer stage is a cross-coupled restorer driven by p(k) and p(k+4).
     - ``make dr5``: buffers at ff, 0 C, 0.735 V with VREG = 0.35 V at 2.5 GHz and at ss with VREG = 0.55 V at 4.4 GHz.
   * - DR-6
     - A start-frequency gap between model and transistors of 0.15 to 0.9% adds a frequency-step response larger than
       the 8 ps that model agreement allows.
     - high
     - The start VCTRL is found by bisection on the transistor oscillator within 0.02%, and the model is anchored there.
     - The loop bench settles each oscillator point for 10 ns, then trims the filter's start voltage on the whole deck
       until FB is within 0.02%, with the power-up's charge on VCTRL made up first, and prints ``start_error_pct``
       (+0.018%, -0.0015% and +0.0075% at tt, ss and ff in CI's run). The model of ``model_error_pct`` starts from the
       same frequency error. ``tests/test_model_offset.py`` gives the sampled model a deliberate 0.1% start offset
       against itself, which reads about 50% and fails the row, while 0.02% passes.
   * - DR-7
     - At ss the residual main-to-replica mismatch, the trim taken at 0.45 V and used at 0.55 V, PFD skew and leakage add
       to 9.7 ps at 1σ of static phase error.
     - high
     - Overlap at most 25 ps, 128-fin sources, a second trim at the live VCTRL, the replica parked on VCTRL, leakage
       held to 15 nA.
     - The loop bench prints ``spe_ps`` at each corner with mismatch seed 1. The pump bench (``benches/pump.py``)
       runs the trim search at vmid on transistors for each of 10 mismatch seeds and prints the trimmed residual at
       0.35, 0.45 and 0.55 V, the VCTRL leakage at the corner's temperature, the lock-state balance skew and the
       reference spur. Worst over the seeds at tt, ss and ff in its direct runs: residual 18.2, 14.6 and 24.0% of
       25 uA, leakage 0.15, 4.4 and 0.19 nA, balance skew 5.9, 5.1 and 7.6 ps. ``make pump-offset`` (design aid)
       gives the static phase error of PFD and pump alone with VCTRL held, which sized the steering switches.
   * - DR-8
     - The VCTRL preset from a divider at 10 uA takes 480 to 750 ns, so the first count sees 0.09 to 0.14 V.
     - medium
     - The pump's dump-node buffer drives the preset from a bias tap.
     - ``benches/aids/cp_check.py`` prints the preset settling at each corner, and the real-number pump drives the preset
       through its measured source resistance in every cold start of the logic bench. The preset bench (a project
       row) holds the step down to vlow within the preset at each corner and its slowest crossing.
       ``benches/poweron.py`` (``make poweron``) runs bias, preset, regulator, ring, buffers and divider on
       transistors from 0 V at ss with the controller's timing. In the release run of ef93f61 it was a project
       bench with two rows, both met: VCTRL -0.18 mV off the tap over the first band 8 count, and the count 13
       against 12.89 with VCTRL held at the tap (``doc/poweron.md``). CI does not run it, for its CPU.
   * - DR-9
     - At ss VREG needs 0.555 V for 4.0 GHz and the trim shifts between 0.45 and 0.55 V.
     - medium
     - Lock near vmid (DR-3) and a second trim after lock (DR-7).
     - The loop bench prints ``vctrl_lock`` beside ``spe_ps``. The controller runs the trim again at the live VCTRL
       after lock, and the logic bench checks that the trim is frozen afterwards.
   * - DR-10
     - The transistor loop may take 15 to 45 minutes a corner, past CI's time.
     - high
     - Every bench prints its CPU seconds; the two-run form replaces the full run in CI past 20 minutes.
     - Every bench prints ``cpu_s`` and CI prints them by bench and corner. CI's loop bench is the two-run form
       (DR-15), and ``make loop`` keeps the whole run.
   * - DR-11
     - Through the real Kvco the VCTRL line noise grows to 2.9 ps at 10 nV/rtHz and 4.1 ps at 20 nV/rtHz.
     - medium
     - Regulator OTA input noise at most 10 nV/rtHz.
     - The supply bench prints the OTA's input noise at every corner (DR-13). ``make budget`` and the model bench
       print each source's share, ``rj_vctrl_ps`` and ``rj_ps`` at every corner. The VCTRL line gave 2.051, 1.905
       and 1.880 ps at tt, ss and ff, over 90% of the total (estimate from device noise and simulated
       sensitivities).

A second review of the plan, also by reading alone, added three cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Eight inverters in one loop have a stable DC state with p(k) = p(k+4). At cold start VREG rises from 0 V
       in exactly that state, and every bench started the ring from a running snapshot, so a ring that can't start
       would pass every row.
     - high
     - The ring's rst input pulls p0 low while VREG rises, and the loop deck starts from a supply ramp with rst held.
     - The start-up bench (project row ``ring_startup``) ramps VDD from 0 V with every node at 0 V at tt, ss and ff in
       bands 0 and 15, and also reports whether the ring starts with rst never asserted.
   * - R2-2
     - The model agreement figure is the worst gap between two settling records over the initial error. A model whose
       bandwidth is 1.7 times off reads 19% and passes, and the bandwidth rows come from the model alone.
     - high
     - Compare the settling rate of both responses as well, and report the larger of the two differences.
     - ``model_error_pct`` of the loop bench is the larger of the worst gap and the gap in settling rate, each record's
       rate taken from its half time against its own settled value; ``tests/test_phase.py`` holds the 1.7 times case
       (70% either way, where the gap alone reads 19%). The loop bench prints both half times beside it.
   * - R2-3
     - Range can be met at the window edge only, while the loop rows take Kvco at vmid. At ff a lowest band of 2.45 GHz
       at 0.35 V passes range_low, but N = 10 then locks near 0.35 V where Kvco/f nearly doubles.
     - medium
     - Hold the end bands at vmid, and take Kvco at the VCTRL where each N locks.
     - The project's rows ``range_low_vmid`` (at most 2.425 GHz) and ``range_high_vmid`` (at least 4.12 GHz) on the vco
       bench; the model bench finds the band and VCTRL of each N on the transistor oscillator and uses that Kvco.

The first loop on transistors was then reviewed as built, with short runs on copies of single blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-12
     - No block carried junction capacitance. With 0.04 fF a drain fin on the ring alone, band 15 at vmid fell to
       3.33 GHz at ss, below range_high_vmid.
     - high
     - Every source and drain net carries ``{FINS*cjfin}``, with ``cjfin`` written once in ``ip/junction.inc``, and the
       ring was re-centred with it (weaker latches, smaller band switches, a larger ring).
     - ``tests/test_diffusion.py`` fails when any drain or source net in ``ip/`` lacks its capacitor or carries the
       wrong fin count. The vco, start-up, supply, model and loop benches run with the estimate in.
   * - DR-13
     - The VCTRL line alone (R and a 10 nV/rtHz OTA through the measured Kvco) gave 4.6 to 5.6 ps of random jitter.
     - high
     - Pump at 25 uA, filter at 1.3 kOhm, 170 pF and 2.8 pF, OTA at most 5 nV/rtHz over 1 to 125 MHz.
     - The supply bench prints the OTA's input noise at every corner. The model bench holds bandwidth and peaking
       over N with the new filter, and its noise budget gave ``rj_ps`` of 2.128, 2.002 and 1.935 ps at tt, ss and
       ff (estimate from device noise and simulated sensitivities).
   * - DR-14
     - The model spread the pump's charge over a delayed cycle, which gave most of the 24% model miss.
     - high
     - A sampled model: each REF edge delivers the charge of the charge-against-skew curve measured on the
       transistor PFD and pump, with only the measured PFD and divider delay.
     - ``model/sampled.py`` with known sampled-loop answers in ``tests/test_sampled.py``. The model bench measures the
       curve at every corner, and the loop bench compares the sampled model with its settling run
       (``model_error_pct``).
   * - DR-15
     - CI took 16858 to 18832 CPU seconds, past a 2-core machine's 120 minutes.
     - high
     - The two runs of the specification in CI, the whole loop as ``make loop``.
     - CI's CPU table by bench and corner. The loop bench prints the CPU of each of its parts.
   * - DR-16
     - The static phase error was read in cycles 17 to 56 after the step, where the tail of the step still reads
       2 to 3 ps.
     - medium
     - The settling run lasts at least five R·C1, and the static phase error comes from the ten-cycle transistor
       run started from the settled state.
     - The loop bench's ``spe_ps`` from its second run, and ``test_a_settling_tail_does_not_read_as_static_error``
       in ``tests/test_loop_two_runs.py`` (cycles 17 to 56 of a loop with no static error read 2.7 ps, the settled
       start under 0.1 ps).
   * - DR-17
     - The divider gave FB edges with its clock held after the supply ramp at ss.
     - medium
     - Static master-slave flops, so no node floats with the clock stopped.
     - The divstop bench and the project row ``div_clockless`` (no FB edge with the clock held high or low at tt, ss
       and ff).
   * - DR-18
     - The dump path had one switch against the main path's two, so the steering offset stayed after the trim, and
       the overlap was 28.7 ps at ss.
     - medium
     - The dump path has the main path's two-switch stack, and the PFD's overlap is at most 25 ps at ss.
     - ``benches/aids/pump_offset.py`` (balance skew -0.71 ps with one dump switch, -0.11 ps with two, tt) and
       ``benches/aids/pfd_check.py`` (24.8 ps at ss). The loop bench's second run carries one fixed mismatch seed.
   * - DR-19
     - Icp at vmid spread from 13.3 to 38.8 uA over the pump bench's ten mismatch seeds at tt (26.1 nominal), which
       put the bandwidth over 25 MHz for about one seed in ten, while the bandwidth rows and the figure of merit
       left mismatch out or took a helpful seed.
     - high
     - The bias core is a wide weak-inversion pair with a 16:1 density ratio, its outputs repeat whole branches,
       and the pump's mirror is four times as wide, so Icp holds within 10% over the seeds (a strong-inversion core
       was tried and missed both start-up and spread at 0.665 V). The pump runs at about 50 uA with 490 Ohm,
       380 pF and 3.2 pF, which centres the loop near 12 MHz at tt. The model bench takes bandwidth, peaking and
       jitter as the worst of the nominal netlist and ten seeds, each seed's gain from its own trim and Icp, and
       the figure of merit takes the worse of the nominal and the worst seed's jitter.
     - The pump bench prints ``icp_spread_pct`` at every corner. The model bench's ``bw_min_mhz``, ``bw_max_mhz``,
       ``peaking_db`` and ``rj_ps`` are the worst over the seeds (``tests/test_sampled.py``,
       ``tests/test_budget.py`` and ``tests/test_model_bench.py`` check the worst in both orders), and the loop
       bench's ``fom_db`` uses ``loop.fom_pick`` (``tests/test_loop_fom.py``).
   * - DR-20
     - The controller searches the bands at a tap that is 9/14 of VDD (0.4285 V at ss, 0.4735 V at ff) while every
       bench searched at 0.45 V, so ss and ff figures were taken in bands the controller never picks, and band 0
       at ff ran 2.498 GHz at the real tap against 2.425 GHz.
     - high
     - Every band search runs at the bias block's own tap at the corner (``blocks.vmid_tap``), the vmid rows are
       read there, and the band plan was re-centred (38.5 fF units on 20-fin switches). Each bench that uses the
       N = 16 band runs ``blocks.check_band``, which fails unless the real-number cold start with the corner's
       parameter file picks the same band.
     - The vco bench's ``fmin_vmid_ghz`` and ``fmax_vmid_ghz`` at the tap (rows ``range_low_vmid`` and
       ``range_high_vmid``), and the band check in the vco, pump, iq, model and loop benches
       (``tests/test_band_check.py``).
   * - DR-21
     - The ten-cycle run started in lock and judged only T/8 and the sign of a fitted slope, so a dead pump read
       locked in 106 of 200 noise seeds and a settled loop read unlocked.
     - medium
     - After a lead-in cycle REF steps 5 ps off the settled skew, each cycle's correction must match the sampled
       model's within 30% (with a floor of 0.2 of the step), and ``spe_ps`` is the fitted asymptote.
     - ``phase.step_lock_figures`` with ``tests/test_loop_lock.py``: a dead pump drifting 0.3 ps a cycle reads
       unlocked, a settled loop reads locked with its offset, half or twice the model's correction and a wrong
       sign read unlocked. The loop bench's ``locked`` and ``spe_ps`` at tt, ss and ff.
   * - DR-22
     - The layout fault moved the port share from 20% to 80% of the period, which failed setup by 2741 ps before
       any cell was placed, so it never exercised placement or routing.
     - medium
     - The layout fault leaves the post-tree hook out of the flow configuration. The port delays then stay counted
       from the clock source, and the tree's latency (about 150 ps at slow) lands on the APB inputs' hold checks,
       which pass after placement with ideal clocks.
     - The fault ``flow_no_post_cts_hook`` fails the flow bench's ``hold_slack`` row (-115.54 ps at slow, against
       19.47 ps on the clean tree, at about the clean run's CPU).

Deskew DLL
----------

The deskew DLL's plan was reviewed by reading alone, before its first loop was built. Parts that are
not built yet stand in ``signoff/pending`` under ``deskew:`` or as ``deskew_`` parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DL-1
     - A band search at vmid rejects a line that meets both delay rows (D(vmid) of the fastest band near 1.39T
       at ss and 4.0 GHz, the slowest under T/2 at ff and 2.5 GHz), and the lock check accepts a line stalled
       short of one period.
     - high
     - The line is budgeted at each corner's own vmid tap with a 3-bit band, the bracket is confirmed at the vlow
       preset, and lock also needs VCTRL inside a clocked window (``psmp``).
     - The line bench prints the band table at the bias block's vlow, vmid and vhigh taps at tt, ss and ff, and
       ``bracket_misses``, the rates from 2.5 to 4.0 GHz for which no band passes the controller's rule
       (``tests/test_line.py`` holds the rule's cases). The stalled-line case of the logic bench waits for the
       controller (``deskew_drtl``).
   * - DL-2
     - Bias, trim and four 32-cycle windows alone take 1082 ns at 2.5 GHz, over the 1 µs lock row.
     - high
     - Waits are set in time, and lock is four windows of 8 cycles.
     - ``lock_time_ns`` of the DLL's model bench at 2.5 GHz, not built yet (``deskew_dmodel``,
       ``deskew_controller``).
   * - DL-3
     - Taps at VREGD swing reach the VDD-powered detector late by 10 to 20 ps, an error that moves with VREGD.
     - high
     - Every tap leaves the line through the same restorer to VDD, and REF is t0 through a start gate equal to
       FB's (``ip/dline.sp``, ``ip/dstart.sp``).
     - ``spe_ps`` of the dll bench's whole deck (row ``static_phase_error``), run at tt in CI and at ss and ff
       by ``make dll-whole``. The interpolator's DNL waits for its bench (``deskew_pi``).
   * - DL-4
     - Training put code_q on a bit edge and missed eyes that wrap past code 63.
     - medium
     - Data at four times the clock rate, four samplers on the true and complement outputs, the sweep taken as a
       circle, and code_q 16 codes after code_i.
     - Logic bench cases with skews across a whole period, not built yet (``deskew_drtl``).
   * - DL-5
     - A whole transistor DLL from the shortest delay costs about five times the CPU budget.
     - medium
     - The transistor loop starts from the band search's state, and the dll bench takes the two-run form: a
       settling run with the line fitted at the corner, then the whole deck from the settled state.
     - CI's CPU table (``tools/cputime.py``), printed for each configuration, and the dll bench's own
       ``cpu_*_s`` laps. The whole deck still costs about 550 CPU s a corner, so CI runs it at tt alone and
       the rows it measures stay open at ss and ff.
