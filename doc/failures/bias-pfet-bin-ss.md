# Start-up pull-up fails model checks at ss

The start-up pull-up was first drawn as pfet_01v8 W=0.42 L=20, and at ss ngspice stopped with "Pclm is not positive" in that device's model bin. The bin's fitted parameters go out of range at the ss corner, so no simulation at ss could run. We drew it as W=0.42 L=15 instead, which loads cleanly at every corner and still gives about 0.7 uA.
