Missing .vvp file passes silently
=================================

With sim_args=["$ROOT/loop_cosim.vvp"] in the d_cosim model line, ngspice passed the string on
unexpanded and in lower case, Icarus printed "Unable to open input file" and the run went on with
every code bit at 0 and exit status 0. A relative name is opened from ngspice's working directory,
not from the deck's folder, and fails the same way when ngspice is started elsewhere. Decks must
therefore write the absolute path of the compiled .vvp into the model line, and check the log for
that message or check that the code leaves 0 after reset, because the code sits at 0x800 in reset.
