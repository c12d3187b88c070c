# Trim reach rows set from a spread that CI never read

The rows trim_range_low and trim_range_high asked code 0 to reach 42 % and code 63 58 %, that is 8 % either side of 50 %. Their reason was four times the untrimmed sigma plus the mid-code shift over corners and temperature (3.6 % at ss and -40 C), with the sigma taken as 0.8 to 0.9 % from the buffer's design runs. The duty bench in CI has read 2.1 to 2.5 % sigma at every corner, so the rows asked for less reach than their own reason needs, and a part at the row's bound could not trim a 4-sigma sample back to 50 %.

The rows now take the sigma at its own limit of 2 %: four times 2 % plus 3.6 % is 11.6 %, so code 0 must reach 38 % and code 63 62 %. Both rows missed before and miss now (40.6 to 47.9 % and 54.1 to 59.1 % in CI), and stand in signoff/pending with their recorded attempts.
