known two-pole loop for the stability measurement

* First stage gm into 1 MOhm || 1.5915 pF (pole at 100 kHz), second pole at 100 MHz, 200 Ohm out
* into 1 pF and Rf + Rin = 3 kOhm, beta 1/3. The loop is cut between out and sense as in the bench.
* The stage's gm is gm0 + gm_slope * v(column), so the margin moves with the column level in a known
* direction.

.param gm0=1m gm_slope=0
vcolumn column 0 0.3
rin column inn 1k
rf sense inn 2k
vr4 vr4 0 0
bstage 0 n1 i = (gm0 + gm_slope * v(column)) * (v(vr4) - v(inn))
r1 n1 0 1meg
c1 n1 0 1.5915p
e2 n2 0 n1 0 1
r2 n2 n3 1k
c2 n3 0 1.5915p
e3 out_source 0 n3 0 1
ro out_source out 200
vprobe out sense dc 0 ac 1
iprobe 0 out dc 0 ac 0
cl out 0 1p
vtrack track 0 1
vsample sample 0 1
