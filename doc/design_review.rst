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
       ``range_high_vmid``. The cold-start and logic cases are not built yet.
   * - DR-4
     - The lock detector sampled the FB count on the REF edge where FB locks, so windows read 31 or 33 and lock chatters.
     - high
     - Sample on the falling REF edge.
     - Not built yet (logic bench case with FB swept over ±20 ps with jitter, and one extra FB edge).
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
       same frequency error. The deliberate 0.1% model offset case is not built yet.
   * - DR-7
     - At ss the residual main-to-replica mismatch, the trim taken at 0.45 V and used at 0.55 V, PFD skew and leakage add
       to 9.7 ps at 1σ of static phase error.
     - high
     - Overlap at most 25 ps, 128-fin sources, a second trim at the live VCTRL, the replica parked on VCTRL, leakage
       held to 15 nA.
     - The loop bench prints ``spe_ps`` at each corner (0.70, 4.52 and 1.62 ps at tt, ss and ff in CI's run of
       commit 76e2610, with no mismatch seed yet). ``make pump-offset`` (design aid) gives the static phase error
       of PFD and pump alone with VCTRL held, which sized the steering switches. The pump bench (residual over VCTRL and
       seeds, leakage at 105 C) is not built yet.
   * - DR-8
     - The VCTRL preset from a divider at 10 uA takes 480 to 750 ns, so the first count sees 0.09 to 0.14 V.
     - medium
     - The pump's dump-node buffer drives the preset from a bias tap.
     - ``benches/cp_check.py`` prints the preset settling at each corner. The transistor power-on run at ss is not built yet.
   * - DR-9
     - At ss VREG needs 0.555 V for 4.0 GHz and the trim shifts between 0.45 and 0.55 V.
     - medium
     - Lock near vmid (DR-3) and a second trim after lock (DR-7).
     - The loop bench prints ``vctrl_lock`` beside ``spe_ps`` (0.4719 V and 4.52 ps at ss in CI's run). The second
       trim after lock is not built yet.
   * - DR-10
     - The transistor loop may take 15 to 45 minutes a corner, past CI's time.
     - high
     - Every bench prints its CPU seconds; the two-run form replaces the full run in CI past 20 minutes.
     - Every bench prints ``cpu_s`` and CI prints them by bench and corner. The timing runs of the whole deck are in
       ``doc/failures.md``. The two-run form is not built yet.
   * - DR-11
     - Through the real Kvco the VCTRL line noise grows to 2.9 ps at 10 nV/rtHz and 4.1 ps at 20 nV/rtHz.
     - medium
     - Regulator OTA input noise at most 10 nV/rtHz.
     - Not built yet (``make budget`` at ss with each source's share).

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
