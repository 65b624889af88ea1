# 51 XI coupled to PB across the first pair

With the MTA rows 2 um under the MIA and MFA pair, MIA's XI gate faced the PB gate contacts of the first MTA row across 0.43 um, and the extraction read 0.495 fF from XI to PB against the budget of 0.5 fF (design review P2), where the review gives 6.7 mV of mean error per fF at tt.

The pair now sits 3 um above the first MTA row. The extraction reads 0.225 fF from XI to PB.
