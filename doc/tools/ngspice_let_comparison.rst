Comparisons in ngspice control scripts
======================================

A ``let`` holding ``(level > half)`` failed with "PPerror: syntax error", and every value that used it
stayed at 0. In the control language ``>`` on a command line is taken as output redirection before the
expression is read. The word operators (``gt``, ``lt``, ``ge``, ``le``) are used instead.
