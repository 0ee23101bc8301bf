"""Layout: Magic Tcl scripts that place the kit's generated devices and wire them."""
