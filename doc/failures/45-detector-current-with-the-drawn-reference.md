# 45 Detector current at ff with the drawn reference

With the sixfold first tail the detector drew 27.9 nA at ff on the schematic reference, against its 30 nA row. The drawn reference gives about 7 % more current at ff than its schematic did (failure note 42), and the detector then drew 29.8 nA at ff.

The comparator's tail MNT went from 1/16 to 0.5/16, about 1.5 nA at tt, which brings the detector to 28.4 nA at ff. The threshold, hold, valid-time and aggressor rows stay met at tt, ss and ff.
