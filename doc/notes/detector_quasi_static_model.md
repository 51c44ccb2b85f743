# Detector runs on the quasi-static MOS model

The detector and replica devices are 1 um long, with an fT of about 2 GHz, and the schematic simulates them with the kit's quasi-static PSP model. The kit has a non-quasi-static variant (rfmode=1 on sg13_lv_nmos, which selects psp103_nqs), and signoff's ngspice setup loads psp103_nqs.osdi. The schematic still cannot use it, because the kit's xschem symbol writes only w, l, ng and m to the netlist and has no field for rfmode.

We compared the two models in scratch transients of the present schematic (tt, 1.2 V, trim 0.48 V, rfmode=1 on the detector and the replica only). The zero level is the same within 0.03 mV, but the non-quasi-static model rectifies more, and more so when hot:

| Temperature | Step at 0 dBm, quasi-static | Non-quasi-static | Difference | Step at 14 dBm, difference |
|---|---|---|---|---|
| -20 C | 23.5 mV | 24.3 mV | +3.6 % | +8.2 % |
| 27 C | 23.2 mV | 25.0 mV | +8.1 % | +12.4 % |
| 85 C | 22.6 mV | 25.6 mV | +13.5 % | +16.0 % |

The trim at 27 C takes out the offset at 27 C (0.34 dB, well inside the trim's spare of 1.2 dB or more). What remains is a temperature slope of about +0.4 dB from -20 C to 85 C and a square-law slope of about +0.17 dB at 14 dBm, both of which add to the reading errors that the detector bench reports with the quasi-static model. The rows keep about 0.6 dB of margin at ff_cold, the worst corner, so we expect them to hold, but that is not shown until the detector and replica can be netlisted with rfmode=1 (an own symbol with that field) and the bench is rerun.
