clk_buf bench: duty, CK to CKB spacing and supply at pi6's smallest swing
* ============================================================================
* clk_buf_bench.spice   clk_buf alone at pi6's smallest swing
* ============================================================================
.param period   = 1n
.param swing    = 0.216     $ pi6's smallest single-ended swing, slow
.param cm_drop  = 0.20      $ pi6's least common-mode drop below VDD, slow

* ----------------------------------------------------------------------------
* Supply, clk_buf alone
* ----------------------------------------------------------------------------
Vbuf  vbuf  0  {vdd}

* ----------------------------------------------------------------------------
* pi6 output: 1 GHz sine, 216 mV peak to peak on each side
* ----------------------------------------------------------------------------
* The source stands for pi6's output stage, a swinging voltage behind its
* own load resistor (0.91 kohm of res_high_po_1p41, so the impedance tracks
* the corner), with its drawn output wire of 36 fF on each side.
Vinp  source_p  0  SIN({vdd-cm_drop} {swing/2} {1/period} 0 0 0)
Vinn  source_n  0  SIN({vdd-cm_drop} {swing/2} {1/period} 0 0 180)
XRSP  source_p  inp  0  sky130_fd_pr__res_high_po_1p41 l=2.85
XRSN  source_n  inn  0  sky130_fd_pr__res_high_po_1p41 l=2.85
Cpi_p inp  0  36f
Cpi_n inn  0  36f

Xbuf  inp  inn  ck  ckb  vbuf  0  clk_buf

* ----------------------------------------------------------------------------
* Load of one slicer clock
* ----------------------------------------------------------------------------
* A slicer clock, two demux4 clock inputs and div4's clock input hold 21.6 um
* of gate width and 3.24 um2 of gate area, which draw about 29 fF of charge
* per volt over a full edge at typical. About 15 fF of wire comes on top.
Cck   ck   0  44f
Cckb  ckb  0  44f

.control
* The self-biased stages settle within 20 ns of the start, so the figures
* are read over the eight cycles after.
tran 1p 28n 0 5p

meas tran supply_a avg i(vbuf) from=20n to=28n
let supply_ma = -1000 * supply_a
print supply_ma

wrdata clkbuf_wave.txt v(ck) v(ckb) v(inp) v(inn)
.endc
.end
