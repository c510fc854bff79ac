* gamut-rail clock generator: divider, one-hot ring and non-overlapping phases

* ---------------------------------------------------------------- basic gates
.subckt clkgen_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* stronger inverter for the outputs and the ring clock
.subckt clkgen_invx a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* y = not (a and b or c)
.subckt clkgen_aoi21 a b c y vdd vss
XMPA p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC y c p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt clkgen_nor2 a b y vdd vss
XMPA p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB y b p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt clkgen_nor3 a b c y vdd vss
XMPA p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC y c p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* transmission gate, on when gn = 1 (gp = 0)
.subckt clkgen_tg a b gn gp vdd vss
XMN a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP a gp b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* keeper: inverter starved to tens of nA by the bias (holds a node against leakage,
* any transmission gate overwrites it)
.subckt clkgen_keep a y vbn vbp vdd vss
XMP y a p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* ---------------------------------------------------------------- storage
* latch, transparent while g = 1 (gb = 0); q = d, qb = not d
.subckt clkgen_latch d g gb q qb vbn vbp vdd vss
XT d s g gb vdd vss clkgen_tg
XI1 s qb vdd vss clkgen_inv
XK qb s vbn vbp vdd vss clkgen_keep
XI2 qb q vdd vss clkgen_inv
.ends

* Master-slave flip-flops: pm/pmb open the master, ps/psb the slave. Fed from the two phases
* of clkgen_nonoverlap, one latch is shut before the other opens, so no edge rate or
* integration step can pass data through both at once.
.subckt clkgen_dff d pm pmb ps psb q vbn vbp vdd vss
XT1 d m1 pm pmb vdd vss clkgen_tg
XG1 m1 m2 vdd vss clkgen_inv
XK1 m2 m1 vbn vbp vdd vss clkgen_keep
XT2 m2 s1 ps psb vdd vss clkgen_tg
XG2 s1 q vdd vss clkgen_inv
XK2 q s1 vbn vbp vdd vss clkgen_keep
.ends

* Counter flip-flop without keepers. Its nodes are rewritten every clk_in period, and the
* keepers cost about 0.1 uW at 8 MHz.
.subckt clkgen_dffd d pm pmb ps psb q vdd vss
XT1 d m1 pm pmb vdd vss clkgen_tg
XG1 m1 m2 vdd vss clkgen_inv
XT2 m2 s1 ps psb vdd vss clkgen_tg
XG2 s1 q vdd vss clkgen_inv
.ends

* asynchronous reset to 0 (rst = 1, rstb = 0): forces both latches' gate outputs at once; the
* stored nodes m1 and s1 follow only through the starved keepers, so a short reset pulse can
* leave them in their old state
.subckt clkgen_dffr d pm pmb ps psb rst rstb q vbn vbp vdd vss
XT1 d m1 pm pmb vdd vss clkgen_tg
XG1 m1 rstb m2 vdd vss clkgen_nand2
XK1 m2 m1 vbn vbp vdd vss clkgen_keep
XT2 m2 s1 ps psb vdd vss clkgen_tg
XG2 s1 rst q vdd vss clkgen_nor2
XK2 q s1 vbn vbp vdd vss clkgen_keep
.ends

* asynchronous set to 1 (set = 1, setb = 0): forces both latches' gate outputs at once; the
* stored nodes follow only through the starved keepers, as in clkgen_dffr
.subckt clkgen_dffs d pm pmb ps psb set setb q vbn vbp vdd vss
XT1 d m1 pm pmb vdd vss clkgen_tg
XG1 m1 set m2 vdd vss clkgen_nor2
XK1 m2 m1 vbn vbp vdd vss clkgen_keep
XT2 m2 s1 ps psb vdd vss clkgen_tg
XG2 s1 setb q vdd vss clkgen_nand2
XK2 q s1 vbn vbp vdd vss clkgen_keep
.ends

* Two non-overlapping phases from clk_in: pm while clk_in is low, ps while it is high, and rm,
* which is pm gated by tick, for the ring masters. A phase starts only after the last line of
* the other has moved: psb falls once pmb and rmb are high, and pm rises once ps is low.
* The clk_in devices are 0.5 um long to limit the crowbar current on the 2 ns input edges.
.subckt clkgen_nonoverlap clk_in tickb pm pmb rm rmb ps psb vdd vss
* pm = not (clk_in or ps)
XMPC p1 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS pm ps p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC pm clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS pm ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIM pm pmb vdd vss clkgen_inv
XNR pmb tickb rm vdd vss clkgen_nor2
XIR rm rmb vdd vss clkgen_inv
* psb = not (clk_in and pmb and rmb)
XMPD psb clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM psb pmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR psb rmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND psb clk_in n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM n1 pmb n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR n2 rmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS psb ps vdd vss clkgen_inv
.ends

* ---------------------------------------------------------------- bias and delay
* Bias: a diode PFET (vbp; a 3 x 3 series-parallel array of w=0.42 l=0.5 units, so its mismatch
* is a third of one unit's) fed by 22 long NFETs in series (w=0.42 l=19, gates at vdd),
* about 130 nA at tt. An NFET stack's current moves less over the corners than a PFET stack's,
* and it sets the dead time. A PFET mirror (l=4) feeds a diode NFET (vbn, about 20 nA)
* for the keepers only.
.subckt clkgen_bias vbn vbp vdd vss
XMDP0_0 dp0_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0_1 dp0_2 vbp dp0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0_2 vbp vbp dp0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1_0 dp1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1_1 dp1_2 vbp dp1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1_2 vbp vbp dp1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2_0 dp2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2_1 dp2_2 vbp dp2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2_2 vbp vbp dp2_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 vbp vdd s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 s1 vdd s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 s2 vdd s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 s3 vdd s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 s4 vdd s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 s5 vdd s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS7 s6 vdd s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 s7 vdd s8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS9 s8 vdd s9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS10 s9 vdd s10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS11 s10 vdd s11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS12 s11 vdd s12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS13 s12 vdd s13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS14 s13 vdd s14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS15 s14 vdd s15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS16 s15 vdd s16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS17 s16 vdd s17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS18 s17 vdd s18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS19 s18 vdd s19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS20 s19 vdd s20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS21 s20 vdd s21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS22 s21 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMP vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN vss vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Delay cell: a falls -> x rises through a starved PFET (eight separate w=0.42 l=0.5 units,
* each a copy of a diode unit, about 1 uA in all at tt) -> y falls after the delay;
* a rises -> x falls at once -> y rises.
* The second stage has l=0.5, which limits its crowbar current while x ramps slowly.
.subckt clkgen_dly a y vbp vdd vss
XM1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2a x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2b x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2c x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2d x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2e x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2f x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2g x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2h x vbp p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* One phase output: ph = q and en, its rising edge delayed by the cell
.subckt clkgen_phase q en ph vbp vdd vss
XN1 q en t vdd vss clkgen_nand2
XD t y vbp vdd vss clkgen_dly
XN2 t y p vdd vss clkgen_nor2
XI1 p pb vdd vss clkgen_inv
XO pb ph vdd vss clkgen_invx
.ends

* ---------------------------------------------------------------- top
.subckt clock_generator clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd vss
+ ph3 ph2 ph1 ph0 clk_logic strobe run
XBIAS vbn vbp vdd vss clkgen_bias

* input clock phases
XCK clk_in tickb pm pmb rm rmb ps psb vdd vss clkgen_nonoverlap

* two-bit Johnson counter, states (A, B) 00 10 11 01: B = clk/4, falls at the wrap 01 -> 00
XFA bb pm pmb ps psb a vdd vss clkgen_dffd
XIA a ab vdd vss clkgen_inv
XFB a pm pmb ps psb b vdd vss clkgen_dffd
XIBB b bb vdd vss clkgen_inv

* retiming of div_sel and enable on the falling edge of B
XIEN enable enb vdd vss clkgen_inv
XFS0 div_sel0 b bb bb b s0 vbn vbp vdd vss clkgen_dff
XFS1 div_sel1 b bb bb b s1 vbn vbp vdd vss clkgen_dff
XFEN enable b bb bb b enb enable en_s vbn vbp vdd vss clkgen_dffr

* Start wait: three more falling edges of B after en_s, 1.5 to 2.0 us after enable rises from a long
* enough low time (see clkgen_dffr), while the switch driver's enable-low sequence still runs.
* Cleared with en_s, so run falls as enable falls.
XFW1 en_s b bb bb b enb enable wait1 vbn vbp vdd vss clkgen_dffr
XFW2 wait1 b bb bb b enb enable wait2 vbn vbp vdd vss clkgen_dffr
XFW3 wait2 b bb bb b enb enable run vbn vbp vdd vss clkgen_dffr
XIRS run rst vdd vss clkgen_inv

* ring tick: every edge for /1, in states 00 and 01 for /2, in 01 for /4 (and 3), so
* every divider ticks at the wrap, where a new div_sel takes effect
XTH s1 bb h vdd vss clkgen_nand2
XTK s1 s0 k vdd vss clkgen_nor2
XTB ab h k tickb vdd vss clkgen_aoi21

* self-correcting one-hot ring, reset to 0001 (the first tick after run makes 1000).
* The masters open only in the pm phase before a tick, the slaves every ps phase.
XD0 q0 q1 q2 d0 vdd vss clkgen_nor3
XR0 d0 rm rmb ps psb rst run q0 vbn vbp vdd vss clkgen_dffr
XR1 q0 rm rmb ps psb rst run q1 vbn vbp vdd vss clkgen_dffr
XR2 q1 rm rmb ps psb rst run q2 vbn vbp vdd vss clkgen_dffr
XR3 q2 rm rmb ps psb rst run q3 vbn vbp vdd vss clkgen_dffs

* non-overlapping phases
XP0 q0 run ph0 vbp vdd vss clkgen_phase
XP1 q1 run ph1 vbp vdd vss clkgen_phase
XP2 q2 run ph2 vbp vdd vss clkgen_phase
XP3 q3 run ph3 vbp vdd vss clkgen_phase
* logic clock = B gated by logic_clock_enable (latch open while B is low)
XLC logic_clock_enable bb b lq lqb vbn vbp vdd vss clkgen_latch
XCN b lq clb vdd vss clkgen_nand2
XCO clb clk_logic vdd vss clkgen_invx
* strobe = clk_logic gated by sense_enable (latch open while clk_logic is low)
XLS sense_enable clb clk_logic sq sqb vbn vbp vdd vss clkgen_latch
XSN clk_logic sq stb vdd vss clkgen_nand2
XSO stb strobe vdd vss clkgen_invx
.ends
