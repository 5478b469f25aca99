# Start and stop lines loaded unequally after extraction

The first extracted layout (commit 202d78c, `signoff extract`) gave the start line's odd
nodes 14.8 fF of wiring against 12.8 fF on the stop line, and the even nodes 12.7 fF against
12.2 fF. Every femtofarad between the lines is a step error, so we traced three causes:

- The depleted copies' supply stubs crossed the whole channel, and so the start line's
  tracks, while the stop line's bank stubs ended short of its tracks.
- The front-end nets took their levels freely, so the start line's pre-delay node lay far
  from its varactors (14.7 fF) and the stop line's close to them (10.1 fF).
- The flop inputs run down from the arbiters across the start line only.

The bank nets of the stop line now lie past its line tracks, mirroring the copies' stubs,
each stop-side net takes the level that mirrors its start-side twin, and a grounded copy of
every flop input link crosses the stop line at the mirrored place. At commit 4ed902c the two
lines differ by at most 0.09 fF on a line node and 0.08 fF on the pre-delay node
(`signoff extract`, every node's coupling summed).
