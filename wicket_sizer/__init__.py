"""wicket-sizer: sizing of gyrator and follower cells on the SKY130 5 V devices, proved in batch ngspice."""

__version__ = "0.1.0"
