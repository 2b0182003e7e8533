# Sizing of the CTIA amplifier and its bias
