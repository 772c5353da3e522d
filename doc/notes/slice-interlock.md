# Slice break-before-make from the gate nodes

The non-overlap chain of the first slice was replaced by a cross-coupled pair inside the unit, g2 = nor(T, gx drive) and gx drive = nor(tb, g2). The slice bench at tt, 2:1 and 0.42 V then gave 0.96 ns from the fall of g2 to the rise of the gx drive and only 0.29 ns at the other end of the transfer. The pair orders the two drive nodes but not the switch gates behind them, and the gates of S6 to S8 were released by the same edge that released g2.

The rest side was changed to read the S5 gate itself, g2 = nor(T, g5), with the pull-ups made weaker than the pull-downs. S5 can only turn on once gr is low, because the pull-up of g5 is gated by gr. The bench now measures the gap at the switch gates, each at the middle of its own swing, and this version gave 2.1 ns and 0.6 ns at tt, 3:1 and 0.32 V, and 1.3 ns and 0.5 ns at fast_hot, 2:1 and 0.60 V.

Driving the shared pull-down of the S6 to S8 gates from g5 rather than from the gx drive, with a narrower S5 gate pull-up, moved their turn-on behind the start of the g5 rise and raised the turn-on gap at fast_hot, 2:1 and 0.60 V from 1.6 to 3.2 ns. The turn-off gap stayed near 1.1 ns, because g2 and the output gates are both released by the fall of g5, and it is set by how much slower the g2 pull-up is than the output gate pull-ups. Minimum-width g2 pull-ups and output pull-ups gated by g5 added less than 0.1 ns.

An NMOS with its gate at VOUT from g2 to the shared pull-down node was tried, so that g2 would wait for the output gate of the ratio. It conducts both ways. The output gate pull-up lifted g2 sooner, so the turn-off gap fell to 0.59 ns at fast_hot, 2:1 and 0.60 V, and the falling g2 pulled g7 down 5 ns ahead of the S5 gate at slow_cold, 3:1 and 0.32 V, where the efficiency fell from 65.8% to 63.7% (that run also had the S5 gate pull-up at 0.4 um). It was removed. The 5 ns gap at fast_hot is not reached without a timed element in the unit.
