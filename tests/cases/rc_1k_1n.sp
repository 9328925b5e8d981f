* rc_1k_1n: known RC low pass, pole at 159.155 kHz
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
ac dec 10 1k 100meg
write rc_1k_1n.raw v(out)
.endc
.end
