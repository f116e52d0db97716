vref settling taken from the wrong start-up (bias_model)
========================================================

The first bias model used the fitted vref settling time as the settling without precharge. The development bench ``bias`` at tt gives 185.7 µs to settle within 1 mV without precharge and an error of −0.41 mV 2 µs after en with it, and the model bench fits the settling with pre held. The model now has two time constants: the fitted one while pre is high and 29 µs after it falls.
