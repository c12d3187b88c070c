# Band search took a lock check's count

After a DIV write while locked, the unit testbench saw nine counts where eight were due, and the
new search's first trial used the count of the lock check still in progress. The check window
kept the counter busy, so the search's start was dropped and the check's result arrived while
the search waited for its own. A new search, and leaving the locked state, now abort the
counter's window; the gate then stays low through the 8 settling cycles before the next one.
