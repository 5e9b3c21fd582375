* ============================================================================
* dq_drv.spice   seven-segment push-pull DQ output driver
* ============================================================================
.subckt dq_drv DIN OE S6 S5 S4 S3 S2 S1 S0 PAD VDDQ VDD VSS

* ----------------------------------------------------------------------------
* Data input buffer
* ----------------------------------------------------------------------------
XPbuf1      DATAB   DIN     VDD     VDD   sky130_fd_pr__pfet_01v8  w=3 l=0.15 nf=1        ad=0.87 as=0.87 pd=6.58 ps=6.58          $ light load on the serializer
XNbuf1      DATAB   DIN     VSS     VSS   sky130_fd_pr__nfet_01v8  w=1.4 l=0.15 nf=1      ad=0.406 as=0.406 pd=3.38 ps=3.38        $ light load on the serializer
XPbuf2      DATA    DATAB   VDD     VDD   sky130_fd_pr__pfet_01v8  w=20 l=0.15 nf=2       ad=2.9 as=5.8 pd=20.58 ps=41.16          $ fan-out of 14 gates, even edges
XNbuf2      DATA    DATAB   VSS     VSS   sky130_fd_pr__nfet_01v8  w=9 l=0.15 nf=2        ad=1.305 as=2.61 pd=9.58 ps=19.16        $ fan-out of 14 gates, even edges
Cw_DATA     DATA    VSS     10f                                                                                            $ wire, about 70 um
Cw_OE       OE      VSS     10f                                                                                            $ wire, about 70 um

* ----------------------------------------------------------------------------
* Segment 0
* ----------------------------------------------------------------------------
* The pull-down turns on faster than the pull-up, on purpose. With the poly
* high the pin's low level sits above 0.4 VDDQ and a falling edge reaches
* 0.7 VDDQ late, so the NOR gets the stronger pull-up stack.
* enable, static
XPen0a      ENB0    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen0b      ENB0    S0      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen0a      ENB0    OE      ENS0    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen0b      ENS0    S0      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen0c      EN0     ENB0    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen0c      EN0     ENB0    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg0a      PG0     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg0b      PG0     EN0     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg0a      PG0     DATA    PGS0    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg0b      PGS0    EN0     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng0a      NG0     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng0b      NG0     ENB0    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng0a      NG0     DATA    NGS0    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng0b      NGS0    ENB0    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout0      LEG0    PG0     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout0      LEG0    NG0     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres0       LEG0    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG0  LEG0    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG0      PG0     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG0      NG0     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Segment 1
* ----------------------------------------------------------------------------
* enable, static
XPen1a      ENB1    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen1b      ENB1    S1      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen1a      ENB1    OE      ENS1    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen1b      ENS1    S1      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen1c      EN1     ENB1    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen1c      EN1     ENB1    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg1a      PG1     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg1b      PG1     EN1     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg1a      PG1     DATA    PGS1    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg1b      PGS1    EN1     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng1a      NG1     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng1b      NG1     ENB1    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng1a      NG1     DATA    NGS1    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng1b      NGS1    ENB1    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout1      LEG1    PG1     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout1      LEG1    NG1     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres1       LEG1    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG1  LEG1    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG1      PG1     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG1      NG1     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Segment 2
* ----------------------------------------------------------------------------
* enable, static
XPen2a      ENB2    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen2b      ENB2    S2      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen2a      ENB2    OE      ENS2    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen2b      ENS2    S2      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen2c      EN2     ENB2    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen2c      EN2     ENB2    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg2a      PG2     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg2b      PG2     EN2     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg2a      PG2     DATA    PGS2    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg2b      PGS2    EN2     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng2a      NG2     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng2b      NG2     ENB2    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng2a      NG2     DATA    NGS2    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng2b      NGS2    ENB2    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout2      LEG2    PG2     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout2      LEG2    NG2     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres2       LEG2    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG2  LEG2    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG2      PG2     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG2      NG2     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Segment 3
* ----------------------------------------------------------------------------
* enable, static
XPen3a      ENB3    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen3b      ENB3    S3      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen3a      ENB3    OE      ENS3    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen3b      ENS3    S3      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen3c      EN3     ENB3    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen3c      EN3     ENB3    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg3a      PG3     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg3b      PG3     EN3     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg3a      PG3     DATA    PGS3    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg3b      PGS3    EN3     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng3a      NG3     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng3b      NG3     ENB3    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng3a      NG3     DATA    NGS3    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng3b      NGS3    ENB3    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout3      LEG3    PG3     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout3      LEG3    NG3     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres3       LEG3    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG3  LEG3    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG3      PG3     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG3      NG3     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Segment 4
* ----------------------------------------------------------------------------
* enable, static
XPen4a      ENB4    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen4b      ENB4    S4      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen4a      ENB4    OE      ENS4    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen4b      ENS4    S4      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen4c      EN4     ENB4    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen4c      EN4     ENB4    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg4a      PG4     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg4b      PG4     EN4     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg4a      PG4     DATA    PGS4    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg4b      PGS4    EN4     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng4a      NG4     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng4b      NG4     ENB4    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng4a      NG4     DATA    NGS4    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng4b      NGS4    ENB4    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout4      LEG4    PG4     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout4      LEG4    NG4     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres4       LEG4    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG4  LEG4    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG4      PG4     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG4      NG4     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Segment 5
* ----------------------------------------------------------------------------
* enable, static
XPen5a      ENB5    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen5b      ENB5    S5      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen5a      ENB5    OE      ENS5    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen5b      ENS5    S5      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen5c      EN5     ENB5    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen5c      EN5     ENB5    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg5a      PG5     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg5b      PG5     EN5     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg5a      PG5     DATA    PGS5    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg5b      PGS5    EN5     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng5a      NG5     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng5b      NG5     ENB5    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng5a      NG5     DATA    NGS5    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng5b      NGS5    ENB5    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout5      LEG5    PG5     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout5      LEG5    NG5     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres5       LEG5    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG5  LEG5    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG5      PG5     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG5      NG5     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Segment 6
* ----------------------------------------------------------------------------
* enable, static
XPen6a      ENB6    OE      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XPen6b      ENB6    S6      VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen6a      ENB6    OE      ENS6    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XNen6b      ENS6    S6      VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static
XPen6c      EN6     ENB6    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ minimum, static
XNen6c      EN6     ENB6    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum, static

* pull-up gate, NAND
XPpg6a      PG6     DATA    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=10 l=0.15 nf=1       ad=2.9 as=2.9 pd=20.58 ps=20.58          $ fast turn-off of the pull-up
XPpg6b      PG6     EN6     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1     ad=0.244 as=0.244 pd=2.26 ps=2.26        $ holds the pull-up off in Hi-Z
XNpg6a      PG6     DATA    PGS6    VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up
XNpg6b      PGS6    EN6     VSS     VSS   sky130_fd_pr__nfet_01v8  w=5 l=0.15 nf=1        ad=1.45 as=1.45 pd=10.58 ps=10.58        $ turn-on of the pull-up

* pull-down gate, NOR
XNng6a      NG6     DATA    VSS     VSS   sky130_fd_pr__nfet_01v8  w=2.5 l=0.15 nf=1      ad=0.725 as=0.725 pd=5.58 ps=5.58        $ turn-off of the pull-down
XNng6b      NG6     ENB6    VSS     VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1     ad=0.122 as=0.122 pd=1.42 ps=1.42        $ holds the pull-down off in Hi-Z
XPng6a      NG6     DATA    NGS6    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads
XPng6b      NGS6    ENB6    VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=14 l=0.15 nf=1       ad=4.06 as=4.06 pd=28.58 ps=28.58        $ fast turn-on, falling edge leads

* output leg
XPout6      LEG6    PG6     VDDQ    VDDQ  sky130_fd_pr__pfet_01v8  w=50 l=0.15 nf=4       ad=7.25 as=10.875 pd=51.16 ps=76.74      $ about 80 ohm at VDDQ/2, a third of 240
XNout6      LEG6    NG6     VSS     VSS   sky130_fd_pr__nfet_01v8  w=15 l=0.15 nf=4       ad=2.175 as=3.262 pd=16.16 ps=24.24      $ about 65 ohm at VDDQ/2, a quarter of 240
Xres6       LEG6    PAD     sky130_fd_pr__res_generic_po  w=5 l=14.5 r=24.8                                                     $ 140 ohm body, r: two heads of 13 licons
Cpoly_LEG6  LEG6    VSS     3.8f                                                                                           $ poly over field, half of 72 um2
Cw_PG6      PG6     VSS     1.5f                                                                                           $ wire, about 10 um
Cw_NG6      NG6     VSS     1.5f                                                                                           $ wire, about 10 um

* ----------------------------------------------------------------------------
* Pad bus
* ----------------------------------------------------------------------------
Cw_PAD      PAD     VSS     12f                                                                                            $ wire, about 60 um
Cpoly_PAD   PAD     VSS     27f                                                                                            $ poly over field, pad halves of the legs

.ends dq_drv
