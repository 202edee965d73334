description = "Two-input AND for the arc finder"
function = { X = "A & B" }
