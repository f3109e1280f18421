Watchdog held by its own restart
================================

The first version sent the sequencer to a ring restart as soon as the watchdog's hold reached
the reference domain. The restart holds the divider in reset, so the feedback clock stopped, and
the watchdog, which is clocked by it, could never see the reference return. The hold stayed set
and the loop never relocked (logic bench cases r2_5_reference_high and r2_5_reference_low,
tt, N = 16, reference held for 20 cycles). The sequencer now freezes while the hold is set, with
the ring running on its codes, and restarts from those codes only once the hold has been released.
