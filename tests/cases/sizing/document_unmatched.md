# Sizing

Text before the study.

<!-- begin device-length study -->
old section

Text after the study.
