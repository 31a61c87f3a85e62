deck whose operating point cannot be found
v1 a 0 dc 1
v2 a 0 dc 2
.end
