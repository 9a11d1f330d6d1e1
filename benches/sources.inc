*----------------------------------------------------------------------
* sources.inc  Supplies, reference, source impedance and gain word
*----------------------------------------------------------------------
* The deck sets .param code (0..7) and vicm, and drives SP and SN, the
* two halves of the source, which reach INP and INN through 50 ohm.

*---- supplies ----------------------------------------------------------
* The equalizer copy has its own source, so that VCC carries the IP alone.
vcc    VCC    0  {vdd}
vcceq  VCCEQ  0  {vdd}

*---- reference current from the chip bandgap ----------------------------
iref   VCC    IREF  100u

*---- source impedance ----------------------------------------------------
rsp    SP     INP   50
rsn    SN     INN   50

*---- gain word, CMOS levels through 1 kohm -------------------------------
vg0    GD0  0  {code > 0.5 ? vdd : 0}
vg1    GD1  0  {code > 1.5 ? vdd : 0}
vg2    GD2  0  {code > 2.5 ? vdd : 0}
vg3    GD3  0  {code > 3.5 ? vdd : 0}
vg4    GD4  0  {code > 4.5 ? vdd : 0}
vg5    GD5  0  {code > 5.5 ? vdd : 0}
vg6    GD6  0  {code > 6.5 ? vdd : 0}
rg0    GD0  G0  1k
rg1    GD1  G1  1k
rg2    GD2  G2  1k
rg3    GD3  G3  1k
rg4    GD4  G4  1k
rg5    GD5  G5  1k
rg6    GD6  G6  1k
