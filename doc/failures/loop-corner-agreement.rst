Model and transistor loop disagree at ss_hot and ff_cold (loop)
===============================================================

The loop bench run by hand at each corner with the model bench's fits (``python3 -m wicktail.loop_bench --corner CORNER --fit ...``) compared the model's response to a 100 ps reference offset with ten reference cycles of the whole loop on transistors. At tt the two agree within 5.3%, but at ss_hot the transistor loop corrects the offset faster than the model (−100, −83, −62, −43 ps against −100, −91, −79, −67 ps) and at ff_cold slower (−100, −94, −85, −75 ps against −100, −86, −70, −55 ps), which gives step_error_pct = 30.3 and 31.9. Fitting the change of the error from cycle to cycle as a constant plus a gain times the error puts the transistor loop's gain at 0.94, 2.6 and 0.49 times the model's at tt, ss_hot and ff_cold. The settling runs, which share the transistor bias, PFD and pumps but take the oscillator from the fit, agree with the model within 6.8, 10.3 and 9.1% at the same corners, so the difference lies with the oscillator and divider, either in the fitted tuning tables at the corners or in the oscillator's gain at its operating point inside the loop. The cause has not been found yet, no fix has been made, and model_agreement stays pending at ss_hot and ff_cold.
