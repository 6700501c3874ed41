# The psrr bench's trim search: an .op on a false solution at ss, high R and C, 1.98 V, 125 C

**What failed.** With the trim tree's deep n-well on its own bias (`doc/notes/psrr-crossing-trim-well.md`),
`make crossings-psrr` gave no figure at ss_hot 1.98 V: in the binary search the .op at codes 48 and 52 read
VREF 0.503 V with 64 uA of supply current, and the search then took code 52 as the trimmed code. The
transient from the supply ramp at code 32 had read 0.99384 V, the value of the earlier design there.

**Cause.** The .op from the previous code's solution fails its first Newton iteration, and gmin stepping
ends on a false solution of the DC equations: the start-up's kick on and the second stage at its current
limit, the core at half its current. It is not a state the part stays in: a transient started from that
solution with the supply held sat there for some microseconds and then went to 1.0287 V, code 48's value
from the supply ramp. Neither a transient before a new .op nor ngspice's op by transient (`optran`) moved
the .op off it; an .op by source stepping did, but its transient from that state settled 1.8 mV above the
one from the gmin-stepping state (0.99562 against 0.99384 V at code 32), a second settled state the
transient flow of the benches does not reach.

**Fix.** In the search, an .op off the right branch no longer counts against the run by itself: the bit is
decided by a transient of the supply ramp at that code, the part's own start-up, which must end on the
right branch (VREF, ripple and supply current as at code 32), or the run gives no figure. The judged codes
keep the plain rule: their .op must be on the right branch. At ss_hot 1.98 V the search now takes code 34
and PSRR is 49.12 dB (code 63).
