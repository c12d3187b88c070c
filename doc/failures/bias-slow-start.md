# Start-up kick too weak, bias settled late

The first kick device ran from the PMOS gate node into the NMOS diode node, so its gate drive collapsed as soon as that node rose, and the outputs took 550 ns from en to settle at tt. We moved its source to vss so it pulls the PMOS gate down hard until the sense device turns it off, which brought tt settling to about 400 ns.
