wrdata layout read from the column count
========================================

With the layout picked from the column count alone, a file of four columns read with three names
was taken as one time column and three vectors, so a time column came back as a signal. Four
columns fit both layouts. The reader now takes a file as time and value pairs only when every
second column repeats the first time column, and reports a mismatch otherwise.
