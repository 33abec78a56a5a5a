signoff stopped
