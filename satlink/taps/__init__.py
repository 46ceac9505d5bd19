# Tap checks
