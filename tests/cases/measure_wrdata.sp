Wrdata layouts and supply current sign

* source into a 1 kohm load
V1    a    0    PWL(0 0.2 400p 0.2 500p 0.7 1n 0.7)
R1    a    0    1k

.tran 1p 1n

* default layout, then with header, then single scale
.control
set num_threads=1
run
wrdata measure_pairs.txt v(a) i(v1)
set wr_vecnames
wrdata measure_header.txt v(a) i(v1)
set wr_singlescale
wrdata measure_single.txt v(a) i(v1)
.endc
.end
