Model bench: PFD clear port in the skew deck
============================================

Once the PFD gained its clear input, the model bench's skew deck still placed the PFD with its old
seven ports, so ngspice stopped with "Too few parameters for subcircuit type pfd" at tt, ss and
ff, and the model bench printed no figure. The deck now ties clr to ground, as the sampler's deck
does, so the PFD runs uncleared while the charge is measured.
