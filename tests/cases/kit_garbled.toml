# Kit file with a broken table header
name = "kit_garbled"
signoff_kit = "sky130hd"
[models
lib = "sky130A/libs.tech/combined/sky130.lib.spice"
