* The cells of bench model
* core, extracted by Magic
