Edges of the strobe gate's data checks
======================================

With the two data checks alone, the setup check compared the enable launched at 12.5 ns with the
falling edge at 6.25 ns (a slack of -6.8 ns), and the hold check compared it with the rising edge at
0 ns (+12.7 ns), each a cycle away from the edge that matters. ``set_multicycle_path -setup 1`` moves
the setup check to the falling edge half a period after the launch, and ``-hold -1`` moves the hold
check to the launching edge. On the first routed layout that gave 5.7 ns and 0.20 ns at the fast
corner. Written with ``-to`` the enable pin, the multicycle paths drew the warning "is not a valid
endpoint" (STA-1551), so they are given ``-through`` it.
