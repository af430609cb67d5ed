* Five nodes on a six-port cell
xdut n1 n2 n3 n4 n5 stress_pair
