* Two devices with known stresses
xdut n1 n2 n3 n4 n5 nb stress_pair
