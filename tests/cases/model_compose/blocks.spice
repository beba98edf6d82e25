* blocks: one listed leaf and one block above it
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt above a b
xleaf a b leaf
.ends above
