# Pewit mixer sizing, drawing and sign-off
