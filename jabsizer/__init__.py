"""jabsizer: sizing, netlists and layout of class-AB op-amps on SKY130."""
