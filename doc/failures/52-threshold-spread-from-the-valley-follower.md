# 52 Threshold spread from the valley follower

With the redesigned mean path, the calibration's 30 mismatch samples gave a threshold sigma of 9.35 mV at tt on the schematic, against the 10 mV row, and 10.1 mV to 10.6 mV at tt, ss and ff on the first extracted cell when each sample's ramp ran both ways. The earlier revision's 8.1 mV to 8.4 mV came from other mismatch draws of nearly the same devices, since the kit draws its mismatch in device order.

The largest single term was the valley follower MV, 0.42/4 with 1.7 um2 of gate, whose threshold offset of about 4 mV sigma moves the trip one for one. MV is now 0.84/8, at the same W/L and so at the same current density, and the mean follower MM moved from 4/4 to 2/8 so that both followers have the same length and their thresholds track. The narrower MM raises VM, which holds the trip near its earlier level. On the schematic, with each sample's ramp run both ways, the 30 samples then gave 6.9 mV, 6.8 mV and 7.3 mV at tt, ss and ff. On the extracted cell, with the calibration's own rising ramps started after the enable has settled (failure note 53), they gave 7.7 mV, 7.6 mV and 7.9 mV. The threshold from a slow ramp rose by about 14 mV at tt and 21 mV at ss, and stays at about 353 mV at ff against the 390 mV limit.
