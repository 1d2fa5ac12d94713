Comparator with no hysteresis
=============================

A first comparator with a 12:11 cross-coupled to diode ratio and 1 um input devices showed almost
no hysteresis, because the input pair's output conductance took up most of the positive feedback.
The input devices moved to L = 2 um and the ratio to 13:11, which gives 3.75 to 9.0 mV over the
corners and both input common-mode levels (``make comparator``).
