equation_rail_drop: 100 legs each drawing I from a source rail, on a string and on a tree (The Joy of Circuits, part 3)

* The slides' current DAC: 100 legs of 1 mA on a VSS rail of 20 mohm a segment. On the string,
* leg k's source sits k segments from the rail's entry and every segment carries the current of
* the legs beyond it. On the tree, each leg has its own branch as long as the whole string, so
* every leg sees the same drop. Each leg's current flows into the rail, which the entry holds
* at 0 V, so a node's potential is its drop.
.param r=20m i=1m legs=100

.subckt string10 a b
R1 a n1 {r}
I1 0 n1 {i}
R2 n1 n2 {r}
I2 0 n2 {i}
R3 n2 n3 {r}
I3 0 n3 {i}
R4 n3 n4 {r}
I4 0 n4 {i}
R5 n4 n5 {r}
I5 0 n5 {i}
R6 n5 n6 {r}
I6 0 n6 {i}
R7 n6 n7 {r}
I7 0 n7 {i}
R8 n7 n8 {r}
I8 0 n8 {i}
R9 n8 n9 {r}
I9 0 n9 {i}
R10 n9 b {r}
I10 0 b {i}
.ends

.subckt tree10 a
R1 a t1 {legs*r}
I1 0 t1 {i}
R2 a t2 {legs*r}
I2 0 t2 {i}
R3 a t3 {legs*r}
I3 0 t3 {i}
R4 a t4 {legs*r}
I4 0 t4 {i}
R5 a t5 {legs*r}
I5 0 t5 {i}
R6 a t6 {legs*r}
I6 0 t6 {i}
R7 a t7 {legs*r}
I7 0 t7 {i}
R8 a t8 {legs*r}
I8 0 t8 {i}
R9 a t9 {legs*r}
I9 0 t9 {i}
R10 a t10 {legs*r}
I10 0 t10 {i}
.ends

* string: s0 is the entry and s10 the far leg
Vstring s0 0 dc 0
X1 s0 s1 string10
X2 s1 s2 string10
X3 s2 s3 string10
X4 s3 s4 string10
X5 s4 s5 string10
X6 s5 s6 string10
X7 s6 s7 string10
X8 s7 s8 string10
X9 s8 s9 string10
X10 s9 s10 string10

* tree
Vtree t0 0 dc 0
XT1 t0 tree10
XT2 t0 tree10
XT3 t0 tree10
XT4 t0 tree10
XT5 t0 tree10
XT6 t0 tree10
XT7 t0 tree10
XT8 t0 tree10
XT9 t0 tree10
XT10 t0 tree10

.csparam leg_count={legs}

.control
set num_threads=1
op
let segment_ohms = @r.x1.r1[resistance]
let branch_ohms = @r.xt1.r1[resistance]
let leg_amps = @i.x1.i1[dc]
let legs = leg_count
print legs segment_ohms branch_ohms leg_amps
* the string at legs 1, 10, 20, ..., 100
let string_leg_1 = v(x1.n1)
let string_leg_10 = v(s1)
let string_leg_20 = v(s2)
let string_leg_30 = v(s3)
let string_leg_40 = v(s4)
let string_leg_50 = v(s5)
let string_leg_60 = v(s6)
let string_leg_70 = v(s7)
let string_leg_80 = v(s8)
let string_leg_90 = v(s9)
let string_leg_100 = v(s10)
print string_leg_1 string_leg_10 string_leg_20 string_leg_30 string_leg_40 string_leg_50
print string_leg_60 string_leg_70 string_leg_80 string_leg_90 string_leg_100
* the tree at its first and last leg and at the last leg of each group of ten
let tree_leg_1 = v(xt1.t1)
let tree_leg_10 = v(xt1.t10)
let tree_leg_50 = v(xt5.t10)
let tree_leg_100 = v(xt10.t10)
print tree_leg_1 tree_leg_10 tree_leg_50 tree_leg_100
.endc
.end
