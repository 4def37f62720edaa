# Sink current moved with the corner through its narrow replica

With VBN taken from a diode of W 0.5 um and the sink source drawn as one device of W 5.2 um, both at L 4 um, the sink carried 5.5 uA at tt but 8.9 uA at ss_cold once its bias current no longer followed the beta multiplier. The narrow diode and the wide source have different threshold voltages, and the difference moves with process and temperature, so the mirror ratio was 12.4 at tt, 14.4 at ss_cold and 10.7 at ff_hot. The sink source is now ten separate devices of the replica's own size (W 0.52 um), and the ratio holds within 3% over the corners.
