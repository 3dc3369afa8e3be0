# Keep the steering network

source [file join [file dirname [info script]] network.tcl]
network::keep 1
