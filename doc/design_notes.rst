Design notes
============

Each note is a failure met during design, with its cause and the fix. Figures come from schematic runs at tt unless a note says otherwise.

LNA bias above the gm zero-TC point
-----------------------------------

The first cut followed the plan's reading that M1 at 0.15 to 0.2 V of overdrive sits above gm's zero-temperature-coefficient point. In this kit that point lies higher, near a gate of 0.70 to 0.80 V for M1's current density (a DC sweep of one lv NMOS from -40 to 125 C). We moved M1 to 3 um and a 0.8 V gate to bias it above that point, where a constant gm needs a rising gate voltage. There the current must roughly double over temperature, the 1.5 kohm load pulled the cascode into triode at ff, 1.32 V, 125 C, and the gain fell 2.5 dB over temperature at that corner (scratch sweep of the nine process and supply combinations).

Fix: M1 is 10 um in five fingers at about 185 uA, in moderate inversion below the zero-TC point. The rhigh-dominated divider raises the mirror current about 25% over temperature, which holds gm. The boost above the replica (Vg - VMR) rises with temperature, and the absolute gate voltage falls about 50 mV because the replica's threshold falls. ``gain_temp`` prints both.

Supply rejection of the detector
--------------------------------

The first full-chain run gave 16 dB at tt with no mismatch and 4.6 dB in the worst of 30 mismatch samples. Four paths were found one after the other with the ripple-path bench (``bench/blocks/rfcore.spice``):

* The gate-bias node vdet_f had 2.4 pF to vss, which is 66 kohm at 1 MHz, against 23 kohm of Rb. The two coupling capacitors therefore put -14 dB of vdd on both gates, and 1 to 2% of Rb or Cc mismatch made it differential. Fix: the vdet_f filter capacitor, the tail capacitor Cs and the output filter capacitors return to vdd, so at 1 MHz every detector node moves with the supply.
* The cascode gate filter had its corner at 440 kHz. Ripple on vcas_f moved M1's drain, so lna_out differed from vdd by 7.5% and the signal gate saw ripple that the replica gate did not. Fix: 1.1 Mohm and 3.7 pF (39 kHz), which brings lna_out within 0.7% of vdd.
* The tail device (1 um long, 0.18 V across it) had 16 uA/V of output conductance, so the tail current followed the supply and gm mismatch split it unequally. Fix: 3 um long and 0.37 V across it, with its mirror gate filtered.
* A cascode 0.5 um long raised the rejection a little more but cost 0.6 dB of gain flatness at ff, 1.32 V. We settled on 0.26 um.

After these the rejection is 27.4 dB at tt and 20.2 dB in the worst mismatch sample (``signoff sim signoff/moswur.toml supply_rejection --corner tt``, schematic). The margin in the mismatch row is thin and is the first thing to recheck at the corners.

Bench parameters
----------------

``signoff`` refuses a deck that does not use a row's parameter literally as ``{pin_dbm}`` or ``{ripple_vpp}``. The burst deck first used them inside another ``.param`` and was refused. They now appear directly in the RF source and the ripple source.
