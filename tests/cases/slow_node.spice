* slow_node.spice  Own test cell whose output follows a slow internal node
* Y = 0.4 A + 0.6 n1, where n1 follows A through 100 kohm and 10 fF (tau = 1 ns)
.subckt slow_node A Y VDD VSS
R1 A n1 100k
C1 n1 VSS 10f
B1 Y VSS V = 0.4 * V(A) + 0.6 * V(n1)
.ends slow_node
