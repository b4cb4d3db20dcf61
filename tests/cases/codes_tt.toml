# Pulse codes at tt, confirmed on the transistor lane (benches/lane.py under
# signoff sim lane --corner tt, LANE_CODES set to each code set, 2 ps step).
# Start: the codes of the behavioural search (benches/behavioural/sweep_codes.py),
# whose rising and falling heights sum to 26 and 24, over HSUM_MAX = 15. Then
# five rounds of four code sets, each polarity's PG1 plus PG2 height at most
# 14, each round placed around the best of the round before. Score: the
# smaller of eye height in % of OMA and eye width in UI times 100. The set
# with the best score is kept. Every run had 0 bit errors.
#
# run  commit   pg1r a,b,h   pg2r o,a,b,h   pg1f a,b,h   pg2f o,a,b,h   bits  height %  width UI  score
# pre  c257919* 0,2,15       4,0,2,11       0,3,15       4,1,2,9         144    68.48     0.610   61.03
# v1   c257919  0,2,8        4,0,2,3        0,3,8        4,1,2,3         144    67.54     0.619   61.88
# v2   c257919  0,3,9        4,0,2,2        0,2,6        4,1,2,3         144    64.58     0.652   64.58
# v3   c257919  0,3,11       4,0,2,0        0,3,7        4,1,2,4         144    66.01     0.584   58.35
# v4   c257919  0,3,11       4,0,2,0        0,3,11       4,1,2,0         144    66.31     0.561   56.05
# v5   c59f999  0,3,9        4,0,2,2        0,2,4        4,1,2,3         160    63.55     0.672   63.55
# v6   c59f999  0,3,8        4,0,2,3        0,1,6        4,1,2,3         160    63.79     0.682   63.79
# v7   c59f999  0,3,9        3,0,2,2        0,2,6        3,1,2,3         160    65.42     0.670   65.42
# v8   c59f999  0,3,9        5,0,2,2        0,2,6        5,1,2,3         160    61.69     0.629   61.69
# v9   caee2e9  0,3,7        3,0,2,4        0,2,6        3,1,2,3         160    65.91     0.702   65.91
# v10  caee2e9  0,3,9        3,0,3,2        0,2,6        3,1,2,3         160    65.04     0.675   65.04
# v11  caee2e9  0,3,9        3,0,2,2        0,1,6        3,1,2,3         160    64.37     0.688   64.37
# v12  caee2e9  0,3,9        3,0,2,2        0,2,6        2,1,2,3         160    63.93     0.660   63.93
# v13  fa269be  0,3,6        3,0,2,5        0,2,6        3,1,2,3         160    66.86     0.716   66.86
# v14  fa269be  0,3,5        3,0,2,6        0,2,6        3,1,2,3         160    66.35     0.728   66.35
# v15  fa269be  0,3,7        3,0,3,4        0,2,6        3,1,2,3         160    65.95     0.719   65.95
# v16  fa269be  0,3,6        3,0,2,3        0,2,6        3,1,2,3         160    65.75     0.680   65.75
# v17  a1f39d2  0,3,6        3,0,2,6        0,2,6        3,1,2,3         160    66.73     0.733   66.73
# v18  a1f39d2  0,3,7        3,0,2,7        0,2,6        3,1,2,3         160    66.35     0.749   66.35
# v19  a1f39d2  0,3,6        3,0,2,5        0,2,6        3,1,2,4         160    67.12     0.712   67.12
# v20  a1f39d2  0,3,6        3,0,3,5        0,2,6        3,1,2,3         160    66.63     0.740   66.63
#
# * blocks of commit c257919 with the lane script of commit 97110eb, which ran
#   to 13.75 ns; every other run ran to 14.75 ns.
# Kept: v19.

[pg1r]
tap_a = 0
tap_b = 3
height = 6

[pg2r]
offset = 3
tap_a = 0
tap_b = 2
height = 5

[pg1f]
tap_a = 0
tap_b = 2
height = 6

[pg2f]
offset = 3
tap_a = 1
tap_b = 2
height = 4
