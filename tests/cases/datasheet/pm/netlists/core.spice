* core, extracted
