Length parameter of the track switch
====================================

The first transient of the cdac alone stopped with "Expression err: ln" on every track switch. The
``tgate`` cell had a length parameter named ``ln``, which ngspice reads as its natural logarithm
inside a brace expression. The length parameters are now ``l_n`` and ``l_p``.
