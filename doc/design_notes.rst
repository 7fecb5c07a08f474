Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that was kept.

Input pair gate leakage
-----------------------

With the input pair at 5 x 20/2 um per side, the kit model gives about 19 pA of gate current per side at tt (9 pA at ss_cold, 47 pA at ff_hot). Through a bias resistance of 1 Tohm the gates rose about 0.33 V above the output common mode and starved the tail. The pseudo-resistors were therefore kept at a few Gohm, which holds the high-pass corner near 50 Hz and the gate shift to tens of mV. The shift is printed by the function bench (vgp_v, vgn_v).

Well diode leakage of dantenna
------------------------------

The kit's dantenna model leaks 40 to 70 pA at 27 C whatever its size, because its soft-breakdown term (nbv = 48.9) does not scale with area. On the pseudo-resistor wells this current flowed through the Gohm chain and pulled vgp and vgn to 0.07 V. Every n-well junction estimate is now the kit's isolbox with its inner p-well tied to the well, so only the well-to-substrate junction (ddnwpsub) acts, with its own area and perimeter leakage.

Parasitic capacitors in the cells
---------------------------------

signoff resolves the kit's device subcircuits by name and does not know cparasitic, so a cell that used it could not be simulated. Wire loads and MIM bottom-plate estimates are written as plain capacitors through the cap_cpara symbol.

Blanking timer output
---------------------

With the blanking timer's current-starved Schmitt trigger driving the logic directly, ngspice stopped with 'timestep too small' at a clkd edge in most whole-amplifier runs. Driven from an ideal delayed clock, the same logic ran cleanly. Two more minimum inverters now buffer the Schmitt node from the logic input.
