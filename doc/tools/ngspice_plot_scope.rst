Vectors across analyses in ngspice control scripts
==================================================

In the start-up bench a value made with ``let`` after the second transient was reported as "no such
variable" at the end of the script, after a third transient had run. A vector made with ``let`` goes
into the plot that is current at that moment, and each analysis makes a new current plot, so a later
script line cannot see it. Vectors that must outlive an analysis are made before the first analysis
(they then live in the constants plot) and only assigned afterwards.
