# Design studies of the CTIA amplifier
