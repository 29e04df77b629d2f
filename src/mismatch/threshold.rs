// Threshold shift that a PHIG step gives one device, measured from its ID-VG curve.
