Spur fit leaking a harmonic
===========================

The first spur fit used a straight line plus one sine and cosine at the reference frequency. Over
two reference periods, with a second harmonic ten times the fundamental, it read -55 dBc for a
-40 dBc spur, because the harmonic leaked into the fitted slope and through it into the
fundamental. Every harmonic that the edge rate resolves is now fitted together with the line,
which reads within 0.01 dB in that case. The loop bench fits 16 reference periods.
