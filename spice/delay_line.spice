* delay_line: the 21-stage sensing line with its taps
*
* Twenty-one dl_stage cells in a row, all powered from vsense and
* emptied together by clear. The launch edge reaches the decision tap
* tap20 after 20 stages. Taps 12 and 18 to 21 are brought out, and the
* last stage loads tap20 as the next stage loads every other tap.

.subckt delay_line in clear tap12 tap18 tap19 tap20 tap21 vsense vss

* stages 1 to 21, stage k driving node nk
X1 in n1 clear vsense vss dl_stage
X2 n1 n2 clear vsense vss dl_stage
X3 n2 n3 clear vsense vss dl_stage
X4 n3 n4 clear vsense vss dl_stage
X5 n4 n5 clear vsense vss dl_stage
X6 n5 n6 clear vsense vss dl_stage
X7 n6 n7 clear vsense vss dl_stage
X8 n7 n8 clear vsense vss dl_stage
X9 n8 n9 clear vsense vss dl_stage
X10 n9 n10 clear vsense vss dl_stage
X11 n10 n11 clear vsense vss dl_stage
X12 n11 tap12 clear vsense vss dl_stage
X13 tap12 n13 clear vsense vss dl_stage
X14 n13 n14 clear vsense vss dl_stage
X15 n14 n15 clear vsense vss dl_stage
X16 n15 n16 clear vsense vss dl_stage
X17 n16 n17 clear vsense vss dl_stage
X18 n17 tap18 clear vsense vss dl_stage
X19 tap18 tap19 clear vsense vss dl_stage
X20 tap19 tap20 clear vsense vss dl_stage
X21 tap20 tap21 clear vsense vss dl_stage

.ends delay_line
