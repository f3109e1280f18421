pfd: rejected time points in the loop deck
==========================================

The closed-loop deck rejects some 1500 time points per 100 ns at tt while the PFD is held cleared.
They come from the running ring, not from the PFD. Each ring edge ends a stretch of long steps, and
trap's truncation check then rejects the step that runs into it, about one rejection per stage
edge. The PFD adds about 3% to that count and nothing at ss or ff. It costs CPU in proportion to
its 82 transistors (12% of the core's 673), as any other block does, so there is no fault to fix in
the PFD and the schematic is unchanged.

Cause
-----

The note on closed-loop CPU time (section Runs) compared the loop deck with two decks in which the
pump instance had been removed. Without the pump the loop filter is gone, so vp has only its 8 fF
route and the ring's proportional gate on it. vp then sits at 0.18 V at the operating point instead
of vcm, and the ring never starts. Those decks ran at the 24 ps maximum step all the way through
(4221 accepted points in 100 ns, where 100 ns at 24 ps gives 4167), so the 20 rejections there are
those of a stopped ring, whether or not the PFD is present. With the pump disabled (en_pump low)
rather than removed, the ring runs and the deck keeps 1495 of its 1557 rejections.

With the ring running, the count follows the ring and not the PFD:

- Replacing the PFD with sources at its cleared outputs leaves 1510 of the 1557 rejections.
- The ring alone, with vp held at vcm by a source and no PFD, sampler or reference, has 1319.
- Per ring cycle the count rises with the ring's speed: 13 at ss (687 MHz), 20 at tt (800 MHz) and
  27 at ff (929 MHz), with or without the PFD.
- Gear integration rejects more points than trap on the same ring, so trap ringing on a stiff node
  is not the cause.
- A cap of 16 ps on the step cuts the rejections from 1557 to 347 but adds accepted points, and the
  Newton iterations fall by only 5% (30620 to 29139). The rejections cost about what the ring's
  edges would cost in any case.
- The PFD alone, cleared and driven through two buffers like the loop deck's reference buffer,
  with edges every 20 ns on ref and on fb (fb 5 ns after ref), takes exactly as many rejections as
  the buffers without it (27 in 100 ns).

While cleared, rs_p is cut off by MPRC and floats at 0.32 to 0.37 V, and the NAND4 stack nodes
are kicked up to 0.25 V below ground by each input edge and then recover. Neither adds a rejection
in the PFD-alone run, so no keeper or added wire load is needed there.

Fix
---

None. The rejections are the ring's own edges, resolved at the loop deck's trap step. Removing them
would take a shorter maximum step, which saves almost no iterations and moves the ring's frequency,
so the preset reads would have to move with it.

Runs
----

Profiling decks written from scripts/loop_deck.py at commit cd1d751, schematic: sources, core and
reference buffer as in the restart deck, band 14 and code 1351 held by static sources, no
co-simulation, pfd_clr high, pump enabled, ring enabled at 1 ns, reference from 40 ns, counter in
reset, 100 ns, trap with xtrtol=7 and a 24 ps maximum step. Each ran in batch ngspice with the
sign-off .spiceinit and header of its corner, one thread, two at a time on the shared machine.
Counts come from `rusage all` and are repeatable to the point. CPU is user time and moved by up to
25% between repeats, so only counts are compared.

================================================================  =======  ========  ==========  ==========
Deck (tt)                                                         CPU (s)  Accepted  Rejected    Iterations
================================================================  =======  ========  ==========  ==========
As the loop deck                                                  50 - 63  5354      1557        30620
PFD replaced by sources at its cleared outputs                    41 - 44  5327      1510        30302
Pump disabled (en_pump low)                                       43       5303      1495        30261
Pump instance removed, ring stopped                               28       4221      14          13420
PFD and pump instances removed, ring stopped                      18       4224      20          13524
Ring alone, vp held at vcm, no PFD, sampler or reference          35       5080      1319        29012
As the loop deck, 16 ps maximum step                              44       6490      347         29139
As the loop deck, 12 ps maximum step                              55       8399      0           34342
================================================================  =======  ========  ==========  ==========

The same deck at the other corners:

======  ===========  ==================  ====================
Corner  Ring (MHz)   Rejected, with PFD  Rejected, PFD removed
======  ===========  ==================  ====================
ss      687          885                 877
tt      800          1557                1510
ff      929          2489                2517
======  ===========  ==================  ====================

The restart deck's own sequence (ring and counter released at 5 ns, reference from 9 ns) gives
1527 rejections with the clear held for the whole run, 1450 with the PFD replaced by sources and
1603 with the clear released at 15 ns, where the PFD compares every edge and drives the pump.

The ring alone over 40 ns had 589 rejections and 12193 iterations with trap, and 1561 and 20107 with
gear (maxord=2).

The pfd bench at tt, ss and ff and the bbpd bench (two samples, seed 1) were run once at the same
commit as a baseline. No cell changed, so neither was rerun, and the loop and model benches were not
run.
