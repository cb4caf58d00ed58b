* macro start state for a transient start that skips the operating point: every level
* shifter deselected, rails and bitlines at their idle levels
.ic v(xmac.xwd0.x)=0 v(xmac.xwd0.y)={vdd} v(xmac.wl0)=0 v(xmac.xwd1.x)=0 v(xmac.xwd1.y)={vdd} v(xmac.wl1)=0 v(xmac.xwd2.x)=0 v(xmac.xwd2.y)={vdd} v(xmac.wl2)=0 v(xmac.xwd3.x)=0 v(xmac.xwd3.y)={vdd} v(xmac.wl3)=0 v(xmac.xwd4.x)=0 v(xmac.xwd4.y)={vdd} v(xmac.wl4)=0 v(xmac.xwd5.x)=0 v(xmac.xwd5.y)={vdd} v(xmac.wl5)=0 v(xmac.xwd6.x)=0 v(xmac.xwd6.y)={vdd} v(xmac.wl6)=0 v(xmac.xwd7.x)=0 v(xmac.xwd7.y)={vdd} v(xmac.wl7)=0
.ic v(xmac.xwd8.x)=0 v(xmac.xwd8.y)={vdd} v(xmac.wl8)=0 v(xmac.xwd9.x)=0 v(xmac.xwd9.y)={vdd} v(xmac.wl9)=0 v(xmac.xwd10.x)=0 v(xmac.xwd10.y)={vdd} v(xmac.wl10)=0 v(xmac.xwd11.x)=0 v(xmac.xwd11.y)={vdd} v(xmac.wl11)=0 v(xmac.xwd12.x)=0 v(xmac.xwd12.y)={vdd} v(xmac.wl12)=0 v(xmac.xwd13.x)=0 v(xmac.xwd13.y)={vdd} v(xmac.wl13)=0 v(xmac.xwd14.x)=0 v(xmac.xwd14.y)={vdd} v(xmac.wl14)=0 v(xmac.xwd15.x)=0 v(xmac.xwd15.y)={vdd} v(xmac.wl15)=0
.ic v(xmac.xvmc.h)=0 v(xmac.xvmc.hb)={vmax} v(xmac.xvwl.h)=0 v(xmac.xvwl.hb)={vmax}
.ic v(xmac.xctrl.xrdr.h)=0 v(xmac.xctrl.xrdr.hb)={vmax} v(xmac.xctrl.ah)=0 v(xmac.xctrl.ahb)={vmax}
.ic v(xmac.xctrl.xdr2.x)={vdd} v(xmac.xctrl.xdr2.y)=0 v(xmac.xctrl.rep)=0 v(xmac.xctrl.dbl)={vdd} v(xmac.xctrl.rq)={vdd} v(xmac.xctrl.rqb)=0
.ic v(xmac.vwl)={vdd} v(xmac.gmaxc)={vmax} v(xmac.gvac)=0 v(xmac.gmaxw)={vmax} v(xmac.gvaw)=0
.ic v(xmac.rst)=0 v(xmac.wlenb)={vmax} v(xmac.rowen)=0
.ic v(xmac.vmc0)={vdd} v(xmac.vmc1)={vdd} v(xmac.vmc2)={vdd} v(xmac.vmc3)={vdd} v(xmac.vmc4)={vdd} v(xmac.vmc5)={vdd} v(xmac.vmc6)={vdd} v(xmac.vmc7)={vdd} v(xmac.vmc8)={vdd} v(xmac.vmc9)={vdd} v(xmac.vmc10)={vdd} v(xmac.vmc11)={vdd} v(xmac.vmc12)={vdd} v(xmac.vmc13)={vdd} v(xmac.vmc14)={vdd} v(xmac.vmc15)={vdd}
.ic v(xmac.bl0)={vdd} v(xmac.blb0)={vdd} v(xmac.bl1)={vdd} v(xmac.blb1)={vdd} v(xmac.bl2)={vdd} v(xmac.blb2)={vdd} v(xmac.bl3)={vdd} v(xmac.blb3)={vdd} v(xmac.bl4)={vdd} v(xmac.blb4)={vdd} v(xmac.bl5)={vdd} v(xmac.blb5)={vdd} v(xmac.bl6)={vdd} v(xmac.blb6)={vdd} v(xmac.bl7)={vdd} v(xmac.blb7)={vdd} v(xmac.bl8)={vdd} v(xmac.blb8)={vdd} v(xmac.bl9)={vdd} v(xmac.blb9)={vdd} v(xmac.bl10)={vdd} v(xmac.blb10)={vdd} v(xmac.bl11)={vdd} v(xmac.blb11)={vdd} v(xmac.bl12)={vdd} v(xmac.blb12)={vdd} v(xmac.bl13)={vdd} v(xmac.blb13)={vdd} v(xmac.bl14)={vdd} v(xmac.blb14)={vdd} v(xmac.bl15)={vdd} v(xmac.blb15)={vdd}
