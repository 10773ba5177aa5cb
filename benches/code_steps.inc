* code_steps: core, supplies, load and the thermometer code stepped 0 to 31
.param iref = 0.5u

* supplies and reference
VDDL vddl 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref {iref}

* thermometer code, one whole code every 80 us. A DC sweep of whole codes
* fails its first Newton attempt at every point on both kits (SKY130 in the
* kit's HSPICE mode even with no change at all), and each point then falls
* back to gmin stepping from scratch; the transient starts every code from
* the last one's settled state instead. The edges take 1 ns on SG13G2, where
* a longer edge lets the step inside it grow until a Newton solve fails, and
* no retry after a failed solve converges there (1 to 12 runs in 200 stopped
* in 10 ns edges, doc/studies/retry_sg13g2.sp). They take 1 us on SKY130,
* which takes a third fewer iterations.
.param edge = {vddh > 4 ? 1u : 1n}
VEDGE edge 0 {edge}
VCODE code shift PWL(
+ 0 0 {80u - edge} 0
+ 80u 1 {160u - edge} 1
+ 160u 2 {240u - edge} 2
+ 240u 3 {320u - edge} 3
+ 320u 4 {400u - edge} 4
+ 400u 5 {480u - edge} 5
+ 480u 6 {560u - edge} 6
+ 560u 7 {640u - edge} 7
+ 640u 8 {720u - edge} 8
+ 720u 9 {800u - edge} 9
+ 800u 10 {880u - edge} 10
+ 880u 11 {960u - edge} 11
+ 960u 12 {1040u - edge} 12
+ 1040u 13 {1120u - edge} 13
+ 1120u 14 {1200u - edge} 14
+ 1200u 15 {1280u - edge} 15
+ 1280u 16 {1360u - edge} 16
+ 1360u 17 {1440u - edge} 17
+ 1440u 18 {1520u - edge} 18
+ 1520u 19 {1600u - edge} 19
+ 1600u 20 {1680u - edge} 20
+ 1680u 21 {1760u - edge} 21
+ 1760u 22 {1840u - edge} 22
+ 1840u 23 {1920u - edge} 23
+ 1920u 24 {2000u - edge} 24
+ 2000u 25 {2080u - edge} 25
+ 2080u 26 {2160u - edge} 26
+ 2160u 27 {2240u - edge} 27
+ 2240u 28 {2320u - edge} 28
+ 2320u 29 {2400u - edge} 29
+ 2400u 30 {2480u - edge} 30
+ 2480u 31 {2560u - edge} 31
+ )
* a fixed shift of the code, for operating points at one code
VSHIFT shift 0 0

* line k rises as the code goes from k to k + 1
BT0  t0   0 V = {vdd} * min(max(V(code) - 0, 0), 1)
BT1  t1   0 V = {vdd} * min(max(V(code) - 1, 0), 1)
BT2  t2   0 V = {vdd} * min(max(V(code) - 2, 0), 1)
BT3  t3   0 V = {vdd} * min(max(V(code) - 3, 0), 1)
BT4  t4   0 V = {vdd} * min(max(V(code) - 4, 0), 1)
BT5  t5   0 V = {vdd} * min(max(V(code) - 5, 0), 1)
BT6  t6   0 V = {vdd} * min(max(V(code) - 6, 0), 1)
BT7  t7   0 V = {vdd} * min(max(V(code) - 7, 0), 1)
BT8  t8   0 V = {vdd} * min(max(V(code) - 8, 0), 1)
BT9  t9   0 V = {vdd} * min(max(V(code) - 9, 0), 1)
BT10 t10  0 V = {vdd} * min(max(V(code) - 10, 0), 1)
BT11 t11  0 V = {vdd} * min(max(V(code) - 11, 0), 1)
BT12 t12  0 V = {vdd} * min(max(V(code) - 12, 0), 1)
BT13 t13  0 V = {vdd} * min(max(V(code) - 13, 0), 1)
BT14 t14  0 V = {vdd} * min(max(V(code) - 14, 0), 1)
BT15 t15  0 V = {vdd} * min(max(V(code) - 15, 0), 1)
BT16 t16  0 V = {vdd} * min(max(V(code) - 16, 0), 1)
BT17 t17  0 V = {vdd} * min(max(V(code) - 17, 0), 1)
BT18 t18  0 V = {vdd} * min(max(V(code) - 18, 0), 1)
BT19 t19  0 V = {vdd} * min(max(V(code) - 19, 0), 1)
BT20 t20  0 V = {vdd} * min(max(V(code) - 20, 0), 1)
BT21 t21  0 V = {vdd} * min(max(V(code) - 21, 0), 1)
BT22 t22  0 V = {vdd} * min(max(V(code) - 22, 0), 1)
BT23 t23  0 V = {vdd} * min(max(V(code) - 23, 0), 1)
BT24 t24  0 V = {vdd} * min(max(V(code) - 24, 0), 1)
BT25 t25  0 V = {vdd} * min(max(V(code) - 25, 0), 1)
BT26 t26  0 V = {vdd} * min(max(V(code) - 26, 0), 1)
BT27 t27  0 V = {vdd} * min(max(V(code) - 27, 0), 1)
BT28 t28  0 V = {vdd} * min(max(V(code) - 28, 0), 1)
BT29 t29  0 V = {vdd} * min(max(V(code) - 29, 0), 1)
BT30 t30  0 V = {vdd} * min(max(V(code) - 30, 0), 1)

* bridge held in the anodic phase: PA and NB closed
VON on 0 {vdd}
XDUT vddl vddh 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 on 0 0 on 0 ea eb stim_core

* load: RS alone, returned through NB
VSENSE ea ers 0
RS ers eb 4.7k
