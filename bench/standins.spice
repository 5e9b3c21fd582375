* ============================================================================
* standins.spice   behavioural stand-ins for the slice's leaf blocks
* ============================================================================
* Used only to bring up the lane bench before the transistor blocks exist:
* same names and ports as the blocks in spice/, ideal and XSPICE elements.
* The signed-off lane never includes this file.

.model sbit_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model sbit_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model sbit_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0)
.model sbit_inv d_inverter(rise_delay=5p fall_delay=5p)
.model sbit_and d_and(rise_delay=5p fall_delay=5p)
.model sbit_or  d_or(rise_delay=5p fall_delay=5p)

* ----------------------------------------------------------------------------
* Pad, reference, driver
* ----------------------------------------------------------------------------
.subckt dq_pad PAD OUT T4 T3 T2 T1 T0 VDDQ VSS
Rodt   PAD VDDQ 60
Cesd   PAD VSS  200f
Rseries PAD OUT 2
.ends dq_pad

.subckt vref_gen VREF VDDQ VSS
Bref  ref VSS V = 0.7 * v(VDDQ, VSS)
Rout  ref VREF 200
Cdec  VREF VSS 10p
.ends vref_gen

.subckt dq_drv DIN OE S6 S5 S4 S3 S2 S1 S0 PAD VDDQ VDD VSS
Cdrain PAD VSS 150f
.ends dq_drv

* ----------------------------------------------------------------------------
* Slicer: comparator sampled on the rising clock
* ----------------------------------------------------------------------------
.subckt sa_slicer INP INN CLK Q QB VDD VSS
Bsign sign 0 V = 0.9 + 0.9 * tanh((v(INP) - v(INN)) / 2m)
Cin1  INP VSS 12f
Cin2  INN VSS 12f
aadc  [sign CLK] [dsign dclk] sbit_adc
aff   dsign dclk null null dq dqb sbit_dff
adac  [dq dqb] [Q QB] sbit_dac
.ends sa_slicer

* ----------------------------------------------------------------------------
* Interpolator: CML sine at 15.625 ps a code
* ----------------------------------------------------------------------------
.subckt pi6 CKI CKIB CKQ CKQB C5 C4 C3 C2 C1 C0 OUTP OUTN VDD VSS
Bcode code 0 V = 32*(v(C5)>0.9) + 16*(v(C4)>0.9) + 8*(v(C3)>0.9)
+ + 4*(v(C2)>0.9) + 2*(v(C1)>0.9) + (v(C0)>0.9)
Bp OUTP VSS V = 1.55 + 0.2 * sin(6.283185307e9 * (time - 100p - v(code) * 15.625p))
Bn OUTN VSS V = 1.55 - 0.2 * sin(6.283185307e9 * (time - 100p - v(code) * 15.625p))
.ends pi6

.subckt clk_buf INP INN CK CKB VDD VSS
Bck  ck0  VSS V = 0.9 + 0.9 * tanh((v(INP) - v(INN)) / 20m)
Bckb ckb0 VSS V = 0.9 - 0.9 * tanh((v(INP) - v(INN)) / 20m)
Rck  ck0  CK  200
Rckb ckb0 CKB 200
.ends clk_buf

* ----------------------------------------------------------------------------
* Divider and demultiplexer
* ----------------------------------------------------------------------------
.subckt div4 CK RCLK LD VDD VSS
aadc  [CK] [dck] sbit_adc
afa   dbn dck null null da dan sbit_dff
afb   da  dck null null db dbn sbit_dff
aand  [da dbn] ldn sbit_and
afl   ldn dck null null dld null sbit_dff
adac  [da dld] [RCLK LD] sbit_dac
.ends div4

.subckt demux4 D CK LD Q0 Q1 Q2 Q3 VDD VSS
aadc  [D CK LD] [dd dck dld] sbit_adc
as3   dd  dck null null s3 null sbit_dff
as2   s3  dck null null s2 null sbit_dff
as1   s2  dck null null s1 null sbit_dff
as0   s1  dck null null s0 null sbit_dff
ald   dld dck null null ldr ldrn sbit_dff
xm0   s0 ldr ldrn dck p0 demux_bit
xm1   s1 ldr ldrn dck p1 demux_bit
xm2   s2 ldr ldrn dck p2 demux_bit
xm3   s3 ldr ldrn dck p3 demux_bit
adac  [p0 p1 p2 p3] [Q0 Q1 Q2 Q3] sbit_dac
.ends demux4

.subckt demux_bit new load hold clock out
aa  [new load] a sbit_and
ab  [out hold] b sbit_and
ao  [a b] next sbit_or
af  next clock null null out null sbit_dff
.ends demux_bit

* ----------------------------------------------------------------------------
* Strobe receiver and gate
* ----------------------------------------------------------------------------
.subckt dqs_rx INP INN OUT VDD VSS
Bout OUT VSS V = 0.9 + 0.9 * tanh((v(INP) - v(INN) + 50m) / 10m)
.ends dqs_rx

.subckt dqs_gate DQS GATE_EN GATE_OPEN VDD VSS
aadc  [DQS GATE_EN] [ddqs den] sbit_adc
ainv  den denn sbit_inv
aff   den ddqs null denn dopen null sbit_dff
adac  [dopen] [GATE_OPEN] sbit_dac
.ends dqs_gate
