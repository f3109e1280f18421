Relock deck hangs on a 42-bit container port
============================================

No relock deck (make relock) ever reached its end. Six runs at tt and ss were stopped by their
time limits or by hand after 27 to 160 CPU-minutes, and we took it for the deck's cost. It was a
hang. The container tb/relock_cosim.sv had one output port of 42 bits. ngspice's Icarus shim
(ivlng) keeps each port's value in 32 bits and walks the changed bits of a port with a mask that
starts at the port's top bit. On a 42-bit port the shift wraps, bits 10 to 31 of a change are
never cleared, and the shim's output loop spins for ever with no message. The first such change
came before the first reference edge (a copy of the container that writes a line on every
reference edge wrote none, not even at 10 ns). A backtrace of
the running ngspice showed its main thread in the shim's step() every time, with the Verilog
thread asleep, and a deck holding only the container and voltage sources hung in the same way
on a 100 ns run.

We split the outputs over two ports of 21 bits (status_high, then status_low), so the deck's
bridge list is unchanged. The same 100 ns deck then ran in about a second. The loop bench's
container has 22 output bits and the handover bench's one, which is why they never showed it. A
test now holds every container port in tb/ to 32 bits.

The cost figures taken from the hung runs (five minutes of CPU for the first 56 ns, "several
times a tracking cycle's cost") were a measure of the hang and are withdrawn.
