# Logic unit bench: the ICP readback held the old table's code

The unit bench's register_readback case checked that the ICP register reads 3 after the default search (band 4 counting 32). That was the generated pump code table's entry at the time. When the table was regenerated on the detector's measured gain the entry became 0, and the case failed on the RTL and on the netlist although the logic read back the code it used. The case now compares with the entry of a labon_icp_table instance that the bench already had for the same band and count.
