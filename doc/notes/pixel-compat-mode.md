# Pixel current differed between scratch runs and sign-off

Bias values found in plain ngspice runs gave 5.5 uA at tt, while the same deck under signoff sim gave 4.4 uA and a 10 mV lower SENSE. The sign-off tool starts ngspice with ngbehavior set to hsa (with ng_nomodcheck and norefvalue), and the scratch runs had no compatibility mode, so the kit's models evaluated differently. The scratch folder now carries a .spiceinit with the tool's settings, and every pixel figure and bias value was taken again with it.
