DAC code port
=============

A single bus pin labelled code[11:0] netlists as one comma-separated port token, which ngspice
does not split, so every code input came up floating (singular matrix at code[0]). The cell uses
twelve single pins, code[11] down to code[0], placed in that order. The netlisted port list is the
same as the expanded bus, with plain spaces.
