# Drawing helpers shared by the layout scripts

# Paint one layer over a rectangle given in um
proc paint_um {layer x1 y1 x2 y2} {
    box values [format %.4fum $x1] [format %.4fum $y1] [format %.4fum $x2] [format %.4fum $y2]
    paint $layer
}

# Label a port on the rectangle given in um
proc pin_um {name layer x1 y1 x2 y2} {
    box values [format %.4fum $x1] [format %.4fum $y1] [format %.4fum $x2] [format %.4fum $y2]
    label $name c $layer
    port make
}
