"""Magic Tcl emitters for the pump cells."""
