Underscores in gnuplot labels
=============================

The first settling and loop gain plots showed each corner name with the character after every
underscore set low and small (tt_1v20_27 read as tt, a low 1, v20, a low 2, 7). The pngcairo terminal
reads every label as enhanced text, where ``_`` makes the next character a subscript. Enhanced text is
kept for the powers of ten on the log axes, and each key title that carries a corner name is given
``noenhanced``.
