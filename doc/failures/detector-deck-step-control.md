# Detector deck: charge per cycle needs tight step control

The detector deck reads the net charge into vcp per reference cycle as the integral of the vcp source's current, which is a small difference of the UP and DN pulses. With the default trtol and reltol (7 and 1e-3) and a 50 or 100 ps ceiling, the charges of a short test schedule at tt came out up to 0.9 fC away from a run at reltol 1e-5 and a 5 ps ceiling, once their skews were matched at the local slope, at skews where the charge itself is under 2 fC. Against a run at reltol 1e-5, trtol 1 and a 10 ps ceiling, trtol 1 with reltol 1e-3 left up to 0.43 fC, device bypass at reltol 1e-4 up to 0.055 fC, and trtol 2 up to 0.026 fC.

The deck runs with KLU, trtol 1 and reltol 1e-4 under a 200 ps ceiling. Against the fine run the charges came within 0.015 fC and the skews within 0.3 ps, and the detector delays and reset overlap within 0.1 ps. A coarser ceiling saves little, because the time points fall on the edges, not in the quiet stretches.
