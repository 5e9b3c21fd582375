* ============================================================================
* channel.spice   board and package RLGC ladder of one line
* ============================================================================
* The loss per picosecond is that of a long FR4 board compressed into 400 ps,
* so the line reaches 5.0 dB at 1 GHz (50 ohm system) with a short delay.

* ----------------------------------------------------------------------------
* Lossy line section, 25 ps
* ----------------------------------------------------------------------------
* Three LC cells keep the ladder within 0.5 dB and 5 ps of a continuous line
* up to 6 GHz. The loss branches sit on the last cell only, which costs
* little accuracy below 6 GHz and halves the transient load.
* rskin and gdiel are the section's skin resistance and dielectric
* conductance at 1 GHz. The three R-L pairs follow sqrt(f) and the three R-C
* branches follow f within about 15 % from 100 MHz to 10 GHz.
.subckt channel_section A B z0=50 delay=25p rskin=1 gdiel=1m
.param skin1 = {0.5213*rskin}
.param skin2 = {0.6975*rskin}
.param skin3 = {2.5811*rskin}
.param diel1 = {0.5858*gdiel}
.param diel2 = {3.6397*gdiel}
.param diel3 = {63.367*gdiel}

* line
Lline1  A   m1  {z0*delay/3}
Cline1  m1  0   {delay/z0/3}
Lline2  m1  m2  {z0*delay/3}
Cline2  m2  0   {delay/z0/3}
Lline3  m2  s1  {z0*delay/3}
Cline3  B   0   {delay/z0/3}

* skin loss
Rskin1  s1  s2  {skin1}
Lskin1  s1  s2  {skin1/(6.283185*0.1e9)}
Rskin2  s2  s3  {skin2}
Lskin2  s2  s3  {skin2/(6.283185*0.8e9)}
Rskin3  s3  B   {skin3}
Lskin3  s3  B   {skin3/(6.283185*6e9)}

* dielectric loss
Rdiel1  B   d1  {1/diel1}
Cdiel1  d1  0   {diel1/(6.283185*0.3e9)}
Rdiel2  B   d2  {1/diel2}
Cdiel2  d2  0   {diel2/(6.283185*3e9)}
Rdiel3  B   d3  {1/diel3}
Cdiel3  d3  0   {diel3/(6.283185*30e9)}
.ends channel_section

* ----------------------------------------------------------------------------
* DRAM pin to die pad
* ----------------------------------------------------------------------------
.subckt channel IN OUT
.param rskin = 1.9668
.param gdiel = 0.42359m

* board trace, 400 ps
Rboard_in   IN    b00   0.5
Xboard01    b00   b01   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard02    b01   b02   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard03    b02   b03   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard04    b03   b04   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard05    b04   b05   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard06    b05   b06   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard07    b06   b07   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard08    b07   b08   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard09    b08   b09   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard10    b09   b10   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard11    b10   b11   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard12    b11   b12   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard13    b12   b13   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard14    b13   b14   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard15    b14   b15   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Xboard16    b15   b16   channel_section z0=50 rskin={rskin} gdiel={gdiel}
Rboard_out  b16   ball  0.5

* package ball
Cball       ball  0     0.2p

* package trace, 50 ps
Xpackage1   ball  p1    channel_section z0=45 rskin={rskin} gdiel={gdiel}
Xpackage2   p1    p2    channel_section z0=45 rskin={rskin} gdiel={gdiel}

* bond wire
Rbond       p2    bond  0.1
Lbond       bond  OUT   1n
.ends channel
