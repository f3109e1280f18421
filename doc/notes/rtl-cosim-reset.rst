Co-simulation wrapper left without reset
========================================

When the deck held rst_n high from time 0, the code bits stayed at 0 for the whole run, while the
same wrapper worked when the deck pulsed rst_n low first. The flops in integ_path never saw a falling
reset edge, so they stayed unknown, and d_cosim never reported a change from its initial zero outputs.
The wrapper in tb/loop_cosim.sv now pulses its internal reset low at 1 ps, so every run starts from
reset and loads the preset code at the first reference edge whatever the deck does with rst_n.
Checked with the tt mixed deck of integ_path, 50 MHz reference and rst_n held at 1.8 V from time 0.
