# Drift bench: the temperature list lost its negative entries

`compose temps values 0 -40 125 -40 125` reads "0 -40" and "125 -40" as expressions, so the list held three values (-40, 85, 125) and the indices 3 and 4 ran past its end. ngspice only warned, and signoff refused the run for those warnings, so the first margin (-4.2 %) came from the wrong temperatures. The lists are now set element by element; the corrected run gives -15.4 % at tt.
