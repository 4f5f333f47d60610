Figure names in bench output
============================

The first run of bench ron printed ``ron.tgate_0v6_ohm = 80.28`` and signoff reported that no line
'name = number' was printed. Signoff reads a name without dots and adds the bench's name itself, so
the bench prints ``tgate_0v6_ohm`` for the figure ``ron.tgate_0v6_ohm``.
