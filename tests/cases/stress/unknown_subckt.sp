* Instance of a cell that no file defines
xdut n1 n2 n3 n4 n5 nb stress_quad
