# Ring noise: tail kicks too small to read on the fixed grid

On the ring with its bias line filtered, the model bench at tt stopped in `ring_noise`: doubling the tail kicks moved their shifts by 1.77 times, outside 1.94 to 2.06. The taps gave 1.99. A tail kick of 1 % of the tail's q_max (about 0.16 fC) moves the phase about a seventh as hard as a tap kick, so several tail shifts were 20 to 90 fs, the size of the reading error that the fixed 100-step grid leaves on a line fit. The ratio was the reading error's, not the ring's.

Tail kicks now carry 4 % of their q_max (about the charge of a tap kick), and every kick is doubled once more, so the ratio is a least-squares slope over 20 kicks of each kind rather than 8. In the CI run of 53ba425 the ratios were 2.006 (tap) and 2.011 (tail). The extra doubled kicks cost about 100 CPU-seconds.

With the crossings read by a cubic and the kicks five cycles apart, the doubled run's 20 kicks of each kind cost about 70 CPU-seconds at tt, and the ratios came out 2.005 and 1.990. The tail's ratio still depends on which phases its kicks hit. A scratch run at tt with 25 kicks a kind, stepped 9/25 of a cycle a kick, read it as 1.917 (tap 1.986), so the bench keeps 20 kicks at 7/20.
