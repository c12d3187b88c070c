# Ring filter capacitor too large for one MIM

The tail-gate filter capacitor XCF (cap_mim_m3_1, w=50 l=50) was first drawn as a single 50 x 50 um plate, and the KLayout deck reported capm.6, which allows at most 20 um on a side. We drew it as nine units of 16.67 x 16.67 um in a 3 x 3 array that shares one met3 bottom plate (vss) and one met4 sheet (nbias). Netgen merges the nine parallel units and matches them to the schematic's single device, so spice/labon_ring.sp keeps w=50 l=50. The array sits in the centre of the ring's floorplan.
