# Sizing

Text before the study.

<!-- begin device-length study -->
old section
<!-- end device-length study -->

Text after the study.
