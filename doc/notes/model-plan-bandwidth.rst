model: bandwidth at the plan's target beta
==========================================

The exact sampled transfer with a 20 MHz pole and the PFD's one-cycle delay gives 2.96 MHz at
beta 0.30, inside the 2.9 to 3.1 MHz that the review found, but 2.03 MHz at beta 0.22 where the plan
says about 2.3 MHz (tests/test_transfer.py, model only). The plan's figure is 12% high. The test
that holds the plan's figure stays in as an expected failure.

The target still lands inside the specification's 1.5 to 4 MHz. With a 1.3:1 spread centred on 0.22
the bandwidth runs from about 1.75 to 2.4 MHz. Note that 1.5 MHz needs a loop gain (beta times the
PFD's slope near zero) of at least 0.169 with the pole, or 0.155 with the kernel measured at tt, so
the floor is closer than the plan suggests.
