# 32 Mean reference error that moves with the XI mean

## 1 Cause

The first cut of the two-stage mean reference used single 8/20 NMOS devices for the first stage's mirror. The mirror diode sits at about 0.33 V while the mirror output sits on XA, which is the XI mean. In a static run at tt with the first stage fully switched, the ratio of the pull-down to the pull-up current moved from −1.1 % at an XI mean of 0.2 V to +1.5 % at 0.4 V. A saturated follower turns that ratio into a mean error of about pi A/4 times the ratio, so at 200 mV of swing the error fell from +2.8 mV to −2.4 mV as the XI mean rose from 0.2 V to 0.4 V, and at 500 mV it moved by 3.5 mV for a 50 mV step of the mean (exploration runs at tt, schematic).

## 2 Fix

Each side of the mirror is now four 4/20 devices in series, and the second stage's mirror two 4/16 in series. The static ratio at an XI mean of 0.2 V reads −0.01 % at tt and ss, and the error at 200 mV of swing moves from +1.4 mV to −0.8 mV over the same 0.2 V to 0.4 V of XI mean.
