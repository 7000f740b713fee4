Design review table
===================

We answer each finding of the design review of the architecture (DR-1 to DR-31) and each case of
the second review of the plan (R2-1 to R2-3) and of the review of the datasheet (R3-1) here, and
nowhere else. "Bench X" is the bench of that name as `signoff run` runs it at the corners of its
row. The state column says what the last full run showed; figures are in the README's results
table with their source.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 30 29

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-1
     - Tail base current drops across the filter resistor; tail at a third to a half of its current
     - serious
     - Reference units fed through N R_f with emitter rppd N R_E, a PMOS-follower beta helper,
       self-cascode mirrors (`bias`); over mismatch, R_x degeneration, the tail as ten Nx = 1
       devices and four reference units (design notes 49, 64)
     - Bench osc, project rows ``tail_current_ln`` and ``tail_current_lp`` at every corner;
       bench current, the same rows over 8 mismatch samples at tt
   * - DR-2
     - Upconverted 1 MHz tail noise unbudgeted, about -110 dBc/Hz in LN alone
     - serious
     - Contributor printed apart with K_I measured; C_f 253 pF sized from it
     - Bench phase_noise prints the low-frequency tail term apart, every corner
   * - DR-3
     - Wrong swing formula, no margin on the main row in LP
     - serious
     - 2.5 nH tank, chain budget 500 mVppd at the divider in LP
     - Bench osc, rows ``main_typical`` and ``main``; ``core_main`` with the core extracted
   * - DR-4
     - Buffer's DC level starves the CML divider, swing read into a dead load
     - serious
     - Buffer AC-coupled through cap_cmim; swing printed only when the divider toggles at f0/2
     - Bench osc (and system, with the logic)
   * - DR-5
     - Tuning plan missed the top edge at ff_hot_lowv
     - serious
     - 2.20 to 2.70 GHz typical span, 4 bands, overlap >= 1.5%, Kvco,peak budget 450 MHz/V
     - Bench tuning, coverage rows at every corner; Kvco printed by bench phase_noise
   * - DR-6
     - Varactor gate averages drift over R_b C_g; frequency read several MHz off
     - moderate
     - Charge-balanced start: a bench-side servo holds each gate's average at its level for the
       first 9 ns, then fades out (a first pass per point would double the transients)
     - Bench tuning, project row ``gate_offset`` (within 5 mV, every corner)
   * - DR-7
     - Knee taken with self-heating; LN headroom near zero at ss_cold
     - serious
     - Knee from an isothermal replica at the operating temperature; Nx = 10 (ten Nx = 1 devices since design note 64); steps inward only
     - Bench headroom, row ``tail_headroom`` at ss_cold
   * - DR-8
     - Broken runs could pass (missing values, stale folders)
     - serious
     - Every post script requires its full set of values; counts follow a line that states how
       many checks ran
     - tests/test_posts.py (missing and garbled tables for each post script)
   * - DR-9
     - Off switches of the bank turn on at negative peaks; code order reversed
     - moderate
     - Off-bit nodes at VDD/2, on-bit at VSS; code 00 = every switch on = lowest band
     - Bench tuning, project row ``band_order``; fault ``bank_bits_swapped`` (bits on each
       other's pins, in schematic and drawing alike) is caught by it
   * - DR-10
     - A five-time-constant enable count starts the tail 9 to 14% low
     - serious
     - Count until the tail current is within 1% of final
     - Bench bias_loop prints the enable settling to 1% (13.2 to 20.9 us); ``rtl/vco_ctrl.sv``
       counts 960 cycles of the 40 MHz reference (24 us); bench ctrl_sim checks the count, bench
       system runs it on the transistor macro; fault ``ctrl_early_tail`` is caught by ctrl_bench
   * - DR-11
     - CI time budget did not close (about 100 transients a corner)
     - moderate
     - Fewer runs, shared transients, recorded make targets for long sweeps; the extracted
       core's parallel fingers merged into one instance each (design note 67)
     - CI's wall time and each bench's transient count (closing notes): 1650 s and
       167 CPU-minutes with the faults, clean clone of fd1470e (design note 67)
   * - DR-12
     - A +-2% resonance budget could not hold over the MIM corner
     - moderate
     - The budget is the suppression itself (>= 15 dB over 4.70 to 5.06 GHz)
     - Bench tail_noise at every corner; ``tail_resonance`` with the tail extracted; project rows
       ``tail_resonance_ln`` and ``tail_resonance_lp`` (frequency of least tail noise within
       4.47 to 5.31 GHz), since the suppression alone holds without the MIM (design note 57);
       fault ``tail_cbe_dropped``
   * - DR-13
     - R_b body on VSS holds 2.4 to 4.8% of the gate node; 20 to 40 MHz/V of fast pushing
     - serious
     - R_b drawn over an n-well on VDD, bulk pin on VDD; checked on the extraction
     - Bench pushing (fast read); own check that each R_b's bulk net in the extracted core is VDD
   * - DR-14
     - A core holding the tail left ``tail_resonance`` without a drawn cell
     - serious
     - ``tail`` drawn as its own cell; CS and E stay top-level nets
     - ``signoff/tail.toml`` (DRC, LVS, ``tail_resonance``)
   * - DR-15
     - Test current for K_I misses the tank unseen; LN phase noise reads 10 dB good
     - serious
     - CS stays a top-level net; post script fails unless the tail current moved by the
       injected amount
     - Bench phase_noise; pytest case with a current that did not move
   * - DR-16
     - CI budget cannot close (phase_noise alone 24 min a corner)
     - serious
     - Charge-balanced starts, short windows, Vtune ends and middle in CI, full sweep as a make
       target
     - CI's wall time and per-bench CPU time (closing notes; design note 67)
   * - DR-17
     - An edged 20 mVpp ripple needs <= 23.6 MHz/V at 50 MHz, not 30
     - minor
     - Budget <= 23 MHz/V at 50 MHz; the pair in the kit's isolbox, its p-well on VSS through
       4 Mohm, so its body follows VDD above about 100 kHz (design notes 66, 69)
     - Bench pushing (fast read 2.5 to 4.5 ns after a step stands in for 50 MHz); bench spur on
       the model fitted at each corner (stretch row ``supply_spur``)
   * - DR-18
     - ``|K_I| <= 25 GHz/A`` misses the -120 dBc/Hz line
     - minor
     - Budget ``|K_I| <= 20 GHz/A``; missed (about 50 to 54 GHz/A), three attempts (design notes
       42, 65, 66), listed
     - Bench phase_noise, project row ``current_pushing``
   * - DR-19
     - Varactor n-well junction in neither model nor extraction
     - minor
     - Carried as an estimate from the drawn wells in the generated wiring include; least
       loop-filter capacitance to VDD stated
     - Bench pushing
   * - DR-20
     - A supply-referred VVAR moves V_GW by +-60 mV with the corner's supply
     - minor
     - VVAR stacked on VDD at the wanted level less the corner's nominal supply
     - Bench tuning at ff_hot_lowv and ss_cold_highv
   * - DR-21
     - Loop filter on VDD pulls VTUNE below VSS when the rail falls
     - minor
     - Stated in the datasheet's application conditions
     - None (a datasheet statement: application conditions in the datasheet)
   * - DR-22
     - Tank bus inductance of 60 to 90 pH unseen by the extraction
     - minor
     - Layout script computes it with the tank paths' resistance into a generated include
     - Bench tuning with the core drawn
   * - DR-23
     - Pushing benched at Vtune 0.6 V alone misses self-heating through K_I at 0.2 V
     - minor
     - Pushing at Vtune 0.2 V and at the Kvco peak
     - Bench pushing
   * - R2-1
     - Fast supply pushing about 0.8 Kvco, 117 to 762 MHz/V against 60
     - serious
     - VTUNE and VVAR referred to VDD in the application circuit (architecture 2a)
     - Bench pushing, row ``pushing`` at every corner; the model carries the fast term (bench
       model, project row ``model_kpush_fast``)
   * - R2-2
     - Phase noise judged at Vtune 0.6 V alone
     - moderate
     - f0, K_I and Kvco at the Vtune ends and middle in every band and mode
     - Bench phase_noise
   * - R2-3
     - Tank wiring and its resistance lost when leaves are extracted alone
     - serious
     - ``core`` drawn whole with the tank bus; its paths' resistance and inductance in the top
       netlist
     - ``signoff/core.toml`` (``core_main``) and every bench of ``signoff/vco.toml`` with the
       core extracted
   * - DR-24
     - A wake-up boost across R_f alone starts the tail 27% high (ff_hot_lowv, LP) and puts a
       second pole beside X's
     - serious
     - R_f and every unit's N R_f string switched by one ratio, the helper's pull-up raised
       with it, on its own pin BOOST
     - Not built yet: the next issue (BOOST, fast wake-up); bench bias_loop's phase margin in
       both states and the wake-up time with the release at ff_hot_lowv and ss_cold
   * - DR-25
     - A mode change LN to LP would take the shortened wake-up count (the LP tail starts 26%
       high at ss_cold)
     - serious
     - A separate mode-change count from a transient in both directions at the slowest corner,
       or a boost that acts both ways
     - Not built yet: the next issue; ctrl_sim checks both counts, bench bias_loop prints the
       mode-change settling
   * - DR-26
     - An LP total of 2.2 mA leaves 86 uA a side for the followers, at most 407 mVppd at the
       divider
     - serious
     - Budget by part: LP <= 2.5 mA at tt
     - Not built yet: the next issue (the LP budget); bench current at tt, bench osc's
       divider swing in LP at every corner
   * - DR-27
     - The -120 dBc/Hz line leaves no margin at today's K_I (terms sum to -120.0 at ff_hot)
     - serious
     - Budget LN <= -119 dBc/Hz at the worst corner, each term printed
     - Bench phase_noise prints every term at every corner; ``make pn-sweep CORNER=ff_hot``
       (doc/records/)
   * - DR-28
     - Stepping each segment in bench phase_noise would add about 60 CPU-minutes to CI
     - moderate
     - An item-by-item CI budget; the bias and buffer extractions merged as the core's
     - CI's CPU time and each bench's simulated nanoseconds a corner in the closing note of
       the issue that cut CI's cost (design notes 73 to 75 and 94)
   * - DR-29
     - The gate ladder's 1.0 uA into VVAR is the whole off-state budget at 27 C
     - minor
     - The off state benched with the VVAR and IREF sources off, the ladder's current apart
     - Bench off at every corner, project rows ``off_current_27`` and ``off_current_105``
       (design note 88)
   * - DR-30
     - VB strap inductance adds to L_E; 0.15 nH moves the emitter resonance by 1.5%
     - minor
     - The strap's R and L in the generated wiring include. It leaves the resonance rows where
       they were, but set the tail oscillating (4.2 mA in LN); a local MIM from VB to VSS in the
       tail where the strap lands, 2.6 pF (design note 81)
     - Bench tail_noise, rows ``tail_resonance_ln`` and ``tail_resonance_lp``; bench osc, rows
       ``tail_current_ln`` and ``tail_current_lp``, with the wiring include
   * - DR-31
     - 1.1 mV of shared VSS under the reference units moves the LP tail by 1%
     - minor
     - The units' R_E return on VSSR, a port of its own, by its own line to the emitter coil's
       return (0.39 ohm, in the generated wiring include): +0.19% in LP against an ideal return,
       +1.35% with 0.6 ohm of shared trunk
     - Bench osc and bench current, the tail-current rows, with the line as drawn; the
       operating-point trials in the record "The bias block drawn: trial runs at tt"
   * - R3-1
     - The datasheet called the swing at band 01, Vtune 0.6 V the worst and did not name the
       divider's input
     - minor
     - Wording narrowed to that point, and the divider's clock pair named
     - Documents only, no bench (datasheet, application conditions and performance)
