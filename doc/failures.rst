.. ------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------

=====================================
drystep-vga design failures and fixes
=====================================

1. Core
=======

The failures below were met while the core was sized with ideal stand-ins for VTOP and VGON
(quick ngspice runs at typical, schematic). Each entry gives what was seen, its cause and the fix.

1.1 Converter loses a third of the correction
---------------------------------------------
The first converter was a plain degenerated npn pair: bases on the replica diodes, the switched
replica of Re(k) between its emitters, its own tails, and its collectors summed into the tail
mirrors. Its own Vbe difference takes a share 2 r_c / R_rep of the replica voltage, 41 % with
0.5 mA a side and N = 3, so code 7 came out 1.5 dB short and the shortfall moved with temperature.

Fix: the converter now carries a fixed current. Its collector is held at the current of a PMOS
source by a loop through an emitter follower and the gate of the replica tail, so the converter's
Vbe does not move and the whole replica current lands in the replica tail, which mirrors it
three times into the real tail. The converter gain no longer depends on its own current.

1.2 PMOS source too large for the summing node
----------------------------------------------
With the loop current at 2 mA, the hv PMOS source needed about 120 um at 0.33 V of Vsd (slow, 2.375 V)
and put over 100 fF on the node that sets the correction speed. Fix: the fixed-current converter of
1.1 needs only 1 mA at that node, so the source is 30 um, and the replica tail ratio is 3.

1.3 Gate-driver follower over 1.5 V of Vce
------------------------------------------
The follower that drives the tail gates had its collector on VCC. At 2.625 V its Vce reached 1.54 V
over a full-swing transient at code 7 (op bench, typical process at 2.625 V). Fix: a 300 ohm rppd
feed from VCC drops 0.3 V at 1 mA, and the largest Vce became 1.38 V in the same run.

1.4 Correction 25 % short at code 7
-----------------------------------
The replica ladder sits at VCC less two Vbe (0.87 V) while the real ladder sits at the pair
emitters (0.74 V at 1.55 V in). The hv switches of the replica therefore have a higher threshold
from body effect, and the converter loop keeps 5 to 6 % of the replica current at code 7. A
small-signal run with 10 mV of differential input gave a tail change of 0.75 of dVbe / Re(7).
Fix: the replica switches are 1.6 times their scaled width and the replica resistors 0.81 times
their scaled value, which brought the ratio to 0.99 at code 7 and 1.06 at code 0. The remaining
static gain errors are trimmed per code (tools/trim_ladder.py).

1.5 Tail output resistance in the degeneration
----------------------------------------------
At code 0 the tails' output resistance (about 2.2 kohm each, hv NMOS at 0.45 um) carried 38 % of
the tail current change, so the effective degeneration is Re in parallel with twice that resistance.
It is trimmed out at typical. It still moves with process and temperature (open, see the ac rows).

1.6 Switch size and code-0 peaking
----------------------------------
With its source at the emitters, an sg13_hv_nmos switch has a threshold near 1.45 V from body
effect, so its on-resistance at a 2.0 V gate is about 530 ohm for 10 um. Switches at 20 % of their
branch summed to 490 um, and their off capacitance with the tail drains gave 5 to 6 dB of peaking
near 10 GHz at code 0. The switch share was raised to 60 % of the branch (VGON regulates it, so
its on-resistance still tracks rppd) and the tails were cut to 3 x 25 um. Peaking at code 0 is
still about 3.4 dB at typical; it comes from the tail drain capacitance behind Re(0) and from the
correction loop, whose damping is lowest at code 0. It is open.
