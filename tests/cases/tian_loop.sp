tian_loop: a two-pole loop of ideal transconductors with closed-form figures, broken by the loop bench's probe

* driver, inverting, 100 uS into 100 kohm and 2 pF
Gdrive drive 0 middle 0 100u
Rdrive drive 0 100k
Cdrive drive 0 2p

* probe between the driver and its load
Vprobe load drive dc 0 ac 0
Iprobe 0 load dc 0 ac 0
Rload load 0 100k

* second stage, 20 uS into 1 Mohm and 10 pF
Gmiddle middle 0 load 0 -20u
Rmiddle middle 0 1meg
Cmiddle middle 0 10p

.control
set num_threads=1
set wr_singlescale
set numdgt=12
alter @vprobe[acmag] = 1
ac dec 20 1 1g
wrdata tian_voltage_1.txt v(load) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
wrdata tian_current_1.txt v(load) i(vprobe)
.endc
.end
