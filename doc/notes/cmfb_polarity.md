# CMFB loop polarity

The first plan let the switched-capacitor network drive the gates of the OTA's PMOS loads directly. That loop is positive feedback. Raising the load gates lowers the first-stage outputs, the common-source second stage inverts again, so the outputs rise, and the capacitors carry that rise straight back to the load gates.

We fixed it with one inverting stage inside `cmfb`. The capacitors drive the gate of the NMOS `MC`, whose current flows through the PMOS diode `MD`, and `MD` is the master of the OTA loads. A rise of the output common mode now raises the load current and pulls the outputs back down.
