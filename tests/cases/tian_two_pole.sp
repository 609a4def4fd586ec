* Tian probe on a two-pole loop of ideal elements

* Forward path of gain -100 with poles at 100 kHz and 10 MHz. The 1k output
* resistance into the 1k input resistance halves it, so T(0) = 50.
Rin loop_b 0 1k
E1 n1 0 loop_b 0 -100
R1 n1 n2 1k
C1 n2 0 1.591549431n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 15.91549431p
E3 n5 0 n4 0 1
Ro n5 loop_a 1k

* probe at the break
Vtian loop_b loop_a dc 0 ac 1
Itian 0 loop_a dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* voltage injection
ac dec 50 1k 1g
wrdata tian_run1.txt v(loop_a)

* current injection
alter @vtian[acmag]=0
alter @itian[acmag]=1
ac dec 50 1k 1g
wrdata tian_run2.txt i(vtian)
.endc

.end
